* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u

* ELECTRODE POTENTIAL
vint vint_source 0 {vint}
rint vint_source vint 1k
cint vint 0 10p

* SENSOR
* The loop driver adds the current source iin from CE into WE, constant or stepped.
vce ce 0 {vint}
csensor we ce 5n

* CLOCK
* A run that restarts inside a cycle starts the pulse at the level and delay of that phase.
vclk clk_source 0 pulse({clkfrom} {clkto} {clkdelay} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source clk 200

* DEVICE
xdut vdda vddd 0 ibias vint we clk d ostium

* COUNTER INPUT LOAD
xload dcount d vddd 0 sg13g2_inv_1

* STARTING GUESSES
* The nanoampere gate lines need them for Newton to converge.
.nodeset v(ibias)=1.85 v(xdut.gb)=0.85 v(xdut.gpb)={vdd-0.95}
.nodeset v(xdut.vcp)={vdd-2} v(xdut.xchannel.ifeed)=1.3 v(xdut.xchannel.gp)={vdd-1.3}
