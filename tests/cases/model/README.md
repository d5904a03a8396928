# Model cases

The runs in this folder are made up by make_fixture.py from formulas, not simulated, and stand in for the OMBER_LEAK.tsv and grid.tsv tables of the variability and anchor scripts. The anchor's formula differs from the grid's in level, temperature slope, spread and draws, so that every anchored figure differs from the raw one at the grid centre.
