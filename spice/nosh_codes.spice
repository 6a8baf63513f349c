* ----------------------------------------------------------------------------
* spice/nosh_codes.spice: typical design codes for 0.05, 0.10, 0.15 eV
* ----------------------------------------------------------------------------
* From the e0 bench's trim at tt on the extracted leaves (signoff run signoff/nosh_watch.toml, 2026-12-22).
.param code_005=29
.param code_010=57
.param code_015=85
