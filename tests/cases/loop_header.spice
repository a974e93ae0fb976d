* corner header of the loop bench tests
.param vdd=1.2
