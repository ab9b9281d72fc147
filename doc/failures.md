# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic runs at the
typical corner unless stated.

## Loop bring-up

**The behavioural loop read as locked while the pump never fired.** The first closed loop, with
every block behavioural and the logic co-simulated, reported LOCK held and a phase error of 15 ps
after 1 us. The behavioural phase detector's XSPICE flip-flops held UP and DN low at the lock
detector's sample points, so the pump never moved vctrl; the oscillator happened to run 0.01%
from target and drifted slowly through zero. The lock detector cannot tell a silent detector from
a locked loop, because it only counts misses. Fix: the transistor phase detector replaced the
XSPICE one, and the loop bench now ends every run with a 30 ps phase step and passes the loop only
if the count is right and the filter's integral node moves to correct the step.

**Repeated time points stopped the edge measurement.** ngspice writes a time point twice at
breakpoints, and the crossing search rejected the non-increasing time axis. Fix: the waveform
reader keeps the last sample at each time.
