* Test case for mantx/sizing.py: a header whose model file does not exist, so ngspice must fail.
.include nokit_models.spice
.temp 27
