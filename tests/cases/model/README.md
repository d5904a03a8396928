# Model cases

The runs in this folder are made up by make_fixture.py from a formula, not simulated, and stand in for the OMBER_LEAK.tsv and grid.tsv tables of the variability and anchor scripts.
