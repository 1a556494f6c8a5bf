* out-of-window output capacitor: a wrong part of one twenty-fifth of the value
.param cbad=40n rbad=0.15
