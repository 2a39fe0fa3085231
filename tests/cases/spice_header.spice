* corner header for the deck runner tests
.option num_threads=1
.param vdd=1.2
