* corner header for the model's deck tests
.param vdd=3.3
