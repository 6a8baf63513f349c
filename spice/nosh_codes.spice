* ----------------------------------------------------------------------------
* spice/nosh_codes.spice: typical design codes for 0.05, 0.10, 0.15 eV
* ----------------------------------------------------------------------------
* From the e0 bench's trim at tt, 1.2 V, on the five extracted leaves with the joined cell's wire loads (.ci/run on a
* clean clone of 755eed9, signoff run signoff/nosh_watch.toml, 2026-12-24: codes 31 / 59 / 87, errors -0.11 / -0.05 /
* -0.29 %; review RV15).
.param code_005=31
.param code_010=59
.param code_015=87
