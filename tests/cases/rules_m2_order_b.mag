magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 -1000 200 -900
<< psubdiff >>
rect 400 -1000 500 -900
<< metal2 >>
rect 100 -92 500 -52
rect 0 0 600 100
rect 100 150 500 190
<< end >>
