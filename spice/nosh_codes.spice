* nosh-watch typical design codes of the E0 ladder (di_ecode[6:0]) for 0.05, 0.10 and 0.15 eV, from the e0 bench's
* trim at the typical corner on the drawn leaves extracted (tt, 27 C, 1.2 V; signoff run signoff/nosh_watch.toml,
* 2026-12-22).
.param code_005=29
.param code_010=57
.param code_015=85
