magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 100
rect 2000 0 2200 100
<< psubdiff >>
rect 3000 0 3200 100
<< end >>
