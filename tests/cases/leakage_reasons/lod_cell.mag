magic
tech sky130A
magscale 1 2
timestamp 0
<< scnmos >>
rect 100 0 130 100
rect 160 0 190 100
rect 400 0 430 100
<< ndiff >>
rect 50 0 100 50
rect 0 50 100 100
rect 130 0 160 100
rect 190 0 220 100
rect 350 0 400 100
rect 430 0 500 100
<< poly >>
rect 100 -20 130 120
<< end >>
