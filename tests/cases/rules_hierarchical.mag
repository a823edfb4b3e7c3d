magic
tech ihp-sg13g2
magscale 1 2
<< ndiff >>
rect 0 0 200 100
use st8t_cell st8t_cell_0
transform 1 0 0 0 1 0
box 0 0 1000 600
<< end >>
