* ----------------------------------------------------------------------------
* spice/nosh_codes.spice: typical design codes for 0.05, 0.10, 0.15 eV
* ----------------------------------------------------------------------------
* From the e0 bench's trim at tt, 1.2 V, on the five extracted leaves with the joined cell's wire loads (.ci/run on a
* clean clone of 755eed9, signoff run signoff/nosh_watch.toml, 2026-12-24: codes 31 / 59 / 87, errors -0.11 / -0.05 /
* -0.29 %; review RV15). The same codes after the tap tree's gates went on vtg (signoff sim signoff/nosh_watch.toml e0
* --corner tt -j 1 on 64d95c6, 2026-12-24: +0.09 / +0.38 / +0.45 %).
.param code_005=31
.param code_010=59
.param code_015=87
* Where a trim search starts at the slow and fast corners (nosh/codes.py): the codes their e0 trims gave with the tap
* tree's gates on vtg (signoff sim signoff/nosh_watch.toml e0 --corner slow, fast -j 1 on 64d95c6, 2026-12-24:
* slow 29 / 54 / 80, fast 34 / 64 / 95; 29 / 55 / 80 and 35 / 67 / 103 before, CI run of 755eed9). The search finds
* the same code from any start; a near one saves sweeps.
.param code_005_slow=29
.param code_010_slow=54
.param code_015_slow=80
.param code_005_fast=34
.param code_010_fast=64
.param code_015_fast=95
