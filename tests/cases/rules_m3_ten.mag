magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 -1000 200 -900
<< psubdiff >>
rect 400 -1000 500 -900
<< metal3 >>
rect 0 0 2400 2400
rect 100 2510 2300 2570
<< end >>
