* a corner header for the model's deck alone, without the kit
.temp 27
.param vdd=1.8
