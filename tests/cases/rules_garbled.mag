magic
tech ihp-sg13g2
magscale 1 2
<< ndiff >>
rect 0 0 2x0 100
<< end >>
