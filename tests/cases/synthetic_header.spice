* ---------------------------------------------------------------------------
* synthetic_header.spice: corner header for synthetic trim tests
* ---------------------------------------------------------------------------
.temp 27
.param vdd=1.5
.param vdig=1.2
