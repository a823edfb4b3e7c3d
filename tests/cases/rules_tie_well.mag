magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -200 -200 600 400
<< ndiff >>
rect 0 0 200 100
<< nmos >>
rect 6000 0 6026 100
<< psubdiff >>
rect 8000 0 8100 100
<< end >>
