Every value under this folder is made up for the twin report tests and was never simulated.
