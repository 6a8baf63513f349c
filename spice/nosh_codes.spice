* ----------------------------------------------------------------------------
* spice/nosh_codes.spice: typical design codes for 0.05, 0.10, 0.15 eV
* ----------------------------------------------------------------------------
* From the e0 bench's trim at tt, 1.2 V, on the five extracted leaves with the joined cell's wire loads (review RV15):
* codes 31 / 59 / 86 with the drain-equalised master in nosh_mirror (signoff sim signoff/nosh_watch.toml e0 --corner
* tt,slow,fast -j 3 on ea45dd8, 2026-12-24: errors +0.06 / +0.51 / -0.56 %); 31 / 59 / 87 before it (.ci/run on a
* clean clone of 755eed9, 2026-12-24, and signoff sim e0 --corner tt on 64d95c6 after the tap tree's gates went on vtg).
.param code_005=31
.param code_010=59
.param code_015=86
* Where a trim search starts at the slow and fast corners (nosh/codes.py): the codes their e0 trims gave in the same
* run (slow 29 / 54 / 79, fast 34 / 65 / 95; on 64d95c6 before the new master: slow 29 / 54 / 80, fast 34 / 64 / 95).
* The search finds the same code from any start; a near one saves sweeps.
.param code_005_slow=29
.param code_010_slow=54
.param code_015_slow=79
.param code_005_fast=34
.param code_010_fast=65
.param code_015_fast=95
