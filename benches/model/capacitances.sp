ostium capacitances bench: Cint and the capacitance at SUM on the channel macro
.include ../../blocks/bias_shared.spice
.include ../../blocks/bias.spice
.include ../../blocks/integrator.spice
.include ../../blocks/riso.spice
.include ../../blocks/comparator.spice
.include ../../blocks/iref_n.spice
.include ../../blocks/iref_p.spice
.include ../../blocks/switch_pair.spice
.include ../../blocks/channel.spice
.param vdd=3.3 vddd=1.2 vint=1.5

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
vint vint 0 {vint}

* MACRO WITH SUM AND OUT HELD
* The whole macro loads SUM: R_ISO with its body, the switch_pair's output cascodes, the OTA's
* input and the macro's own wiring. WE is held at VINT, since the 5 nF electrode is a short at
* 100 kHz. SUM is held inside the macro, where vsum also takes the steered current. An AC drive on
* OUT or SUM returns the capacitance between the driven node and the rest in the current of vsum.
* D is held high by an ideal source and CLK low, as in the loop bench's first cycles.
vwe we 0 {vint}
vsum xchannel.sum 0 dc {vint} ac 0
vout out 0 dc {vint} ac 0
vdecision d 0 {vddd}
vclock clk 0 0
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xchannel vdda vddd 0 gb gpb vcp ibias vint we clk d out out channel

* STARTING GUESSES
* The gate lines, the level shifter with D high and the slave latch with Q high.
.nodeset v(ibias)={1.82-0.61*(vdd-3.3)} v(gb)={0.83-0.29*(vdd-3.3)} v(gpb)={2.36+1.31*(vdd-3.3)}
.nodeset v(vcp)={1.32+1.85*(vdd-3.3)} v(xchannel.ifeed)={1.31-0.14*(vdd-3.3)} v(xchannel.gp)={2+1.19*(vdd-3.3)}
.nodeset v(xchannel.xswitch_pair_shifta)=0 v(xchannel.xswitch_pair_shiftb)={vdd}
.nodeset v(xchannel.xff_net5)={vddd} v(xchannel.xff_net1)=0 v(xchannel.xff_net2)=0
.option gmin=1e-15

.control
set num_threads=1
op

* STEERED CURRENT
* With D high the sink draws Iref out of SUM, which vsum supplies only if it holds SUM itself.
let steered_na = -1e9*i(vsum)
print steered_na
if steered_na lt 100 or steered_na gt 150
  echo capacitances bench: vsum does not carry the steered current
  quit 1
end

* CINT
alter vout acmag=1
ac lin 1 100k 100k
let c_int_pf = 1e12*imag(i(vsum))/(2*pi*100e3)
print c_int_pf
set cint = "$&c_int_pf"

* SUM TO EVERY OTHER NODE
alter vout acmag=0
alter vsum acmag=1
ac lin 1 100k 100k
let c_sum_pf = -1e12*imag(i(vsum))/(2*pi*100e3) - $cint
print c_sum_pf
.endc
.end
