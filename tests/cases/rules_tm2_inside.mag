magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 -1000 200 -900
<< psubdiff >>
rect 400 -1000 500 -900
<< metal7 >>
rect 0 0 1200 12000
rect 2220 400 2620 11400
<< end >>
