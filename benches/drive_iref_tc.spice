* ----------------------------------------------------------------------------
* benches/drive_iref_tc.spice: I_REF with a temperature coefficient, and the E0 code pins
* ----------------------------------------------------------------------------
* Not part of the IP. As benches/drive.spice, but I_REF = {iref} (1 + {alpha} (T - 27 C)), T the simulation's
* temperature (temper, followed by the .dc temp sweeps), still with 1 Gohm beside it (a real source).
Biref iref 0 I={iref}*(1+{alpha}*(temper-27))
Rref iref 0 1G
Ve0 ve0 0 {vddd*(code-2*floor(code/2))}
Ve1 ve1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Ve2 ve2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Ve3 ve3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Ve4 ve4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Ve5 ve5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Ve6 ve6 0 {vddd*(floor(code/64)-2*floor(code/128))}
Re0 ve0 e0 1k
Re1 ve1 e1 1k
Re2 ve2 e2 1k
Re3 ve3 e3 1k
Re4 ve4 e4 1k
Re5 ve5 e5 1k
Re6 ve6 e6 1k
