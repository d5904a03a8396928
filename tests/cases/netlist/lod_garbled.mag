magic
tech sky130A
magscale 1 2
timestamp 0
<< scnmos >>
rect 100 0 130 100
<< ndiff >>
rect 50 0 100 x
<< end >>
