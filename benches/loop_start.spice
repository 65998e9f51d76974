* INITIAL STATE
* OUT starts 0.25 V below VINT, so the comparator and every latch start with D high. SUM starts at
* the instance's own equilibrium, which the loop driver finds first with the integrator closed in
* unity gain, so the 5 nF electrode does not charge by the OTA offset in the first window.
.ic v(xdut.out)={vint-0.25} v(xdut.xchannel.sum)={sum0}
