magic
tech ihp-sg13g2
magscale 1 2
<< ndiff >>
rect 0 0 200 100
<< psubdiff >>
rect 400 0 500 100
