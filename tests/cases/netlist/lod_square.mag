magic
tech sky130A
magscale 1 2
timestamp 0
<< scnmos >>
rect 0 100 84 184
<< ndiff >>
rect 0 0 84 100
rect 0 184 84 250
<< end >>
