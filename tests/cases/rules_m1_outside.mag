magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 -1000 200 -900
<< psubdiff >>
rect 400 -1000 500 -900
<< metal1 >>
rect 0 0 600 40
rect 0 40 600 80
rect 100 122 500 154
<< end >>
