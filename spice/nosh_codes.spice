* ----------------------------------------------------------------------------
* spice/nosh_codes.spice: typical design codes for 0.05, 0.10, 0.15 eV
* ----------------------------------------------------------------------------
* From the e0 bench's trim at tt, 1.2 V, on the five extracted leaves with the joined cell's wire loads (.ci/run on a
* clean clone of 755eed9, signoff run signoff/nosh_watch.toml, 2026-12-24: codes 31 / 59 / 87, errors -0.11 / -0.05 /
* -0.29 %; review RV15).
.param code_005=31
.param code_010=59
.param code_015=87
* Where a trim search starts at the slow and fast corners (nosh/codes.py): the codes their e0 trims gave in the same
* run (slow 29 / 55 / 80, fast 35 / 67 / 103). The search finds the same code from any start; a near one saves
* sweeps.
.param code_005_slow=29
.param code_010_slow=55
.param code_015_slow=80
.param code_005_fast=35
.param code_010_fast=67
.param code_015_fast=103
