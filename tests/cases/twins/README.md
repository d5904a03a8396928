Every value under this folder is made up by hand for the twin report tests and was never simulated.
