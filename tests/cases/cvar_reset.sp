CVAR open-circuit reset from its minimum to its maximum
.include ../../benches/offchip.spice
* The CVAR is at its minimum at t = 0, where VC starts at 3.5 V and then floats
Xcvar vc 0 cvar cmax=391.4p cmin=100p freq=1.3k tmax=-384.6u
Cp vc 0 4p
.ic v(vc)=3.5
.control
set num_threads=1
tran 1u 385u 0 1u
meas tran vc_start find v(vc) at=0
meas tran vc_min find v(vc) at=384.6u
.endc
.end
