* deltatile behavioural development loop
*
* A DEVELOPMENT DECK, not a sign-off bench and not the IP: it uses ideal sources, behavioural
* (B) sources, XSPICE bridges and a behavioural Verilog model, which the IP's blocks may not.
* It checks the loop dynamics and the alignment of the PFD/DAC split k with the divider edges
* before the transistor blocks exist. Run it with dev/run.tcl (see dev/README.md), which writes
* header.sp (the corner), lpf.spice (the lpf cell's netlist) and loop.vvp (the compiled Verilog)
* into the run folder.
*
* Stand-ins:
*   VCO     phase integrator: C = 1 F at node ph holds the phase in cycles, charged by
*           f0 + kvco (vctrl - vmid); osc is a square wave (tanh of the sine of the phase).
*   logic   divider, retimer (phi0, phi1), offset tri-state PFD and the stand-in accumulator
*           with its thermometer k: dev/behavioural.v and dev/standin_acc.v in one d_cosim.
*   pump    16 units of iu: up 16 iu; down unit i from dn0 when k_i = 0, from dn1 when k_i = 1.
*   filter  the lpf cell itself (schematic netlist, kit transistors), hold = 0.
*   load    20 fF on vctrl for the ring's starving gates.
* Start: filter charged to the lock voltage, VCO phase set so that the first phi0 edge is
* phase0 = 50 ps earlier than its lock position (ref - phi0 = tup in lock for k = 0).

.include header.sp
.include lpf.spice

.param fref=250e6 nfrac=16.125 tup=500e-12 iu=4e-6
.param kvco=5e9 f0=4.0e9 vmid=0.35
.param flock='nfrac*fref' vlock='vmid + (flock - f0)/kvco'
.param tref0=0.6e-9 phase0=50e-12
.param ph0='-(tref0 + 5e-12 - tup - phase0)*flock'

Vdd vdd 0 {vdd}
Vhold hold 0 0
Vref ref 0 pulse(0 {vdd} {tref0} 10p 10p {0.5/fref-10p} {1/fref})

* VCO stand-in
Cph ph 0 1
Bph 0 ph I='f0 + kvco*(v(vctrl) - vmid)'
Bosc osc 0 V='0.5*vdd*(1 + tanh(4*sin(2*pi*v(ph))))'

* logic stand-in: one input vector {ref, osc, rst}, one output vector; the PFD's reset delay
* (tup) is an XSPICE digital buffer from `both` back to rst
Aadc [ref osc] [dref dosc] adc1
.model adc1 adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1e-12 fall_delay=1e-12
Adut [dref dosc drst] [dphi0 dphi1 dup ddn0 ddn1 dboth dk15 dk14 dk13 dk12 dk11 dk10 dk9 dk8 dk7 dk6 dk5
+ dk4 dk3 dk2 dk1 dk0] dut
Adly dboth drst dly
.model dly d_buffer rise_delay={tup} fall_delay=1e-12
.model dut d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=1e-12
Adac [dphi0 dphi1 dup ddn0 ddn1] [phi0 phi1 up dn0 dn1] dac1
Adack [dk15 dk14 dk13 dk12 dk11 dk10 dk9 dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0]
+ [k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] dac1
.model dac1 dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p
Bk ksum 0 V='v(k0)+v(k1)+v(k2)+v(k3)+v(k4)+v(k5)+v(k6)+v(k7)+v(k8)+v(k9)+v(k10)+v(k11)
+ +v(k12)+v(k13)+v(k14)+v(k15)'

* pump stand-in: current into cp
Bcp 0 cp I='iu*(16*v(up) - (16 - v(ksum))*v(dn0) - v(ksum)*v(dn1))'

* the loop filter cell and the ring's gate load
Xlpf cp vctrl hold 0 vdd 0 lpf
Cring vctrl 0 20f

.ic v(ph)={ph0} v(cp)={vlock} v(vctrl)={vlock} v(xlpf.nz)={vlock}
.options method=trap
.tran 2p 1.5u 0 2p

.control
run
wrdata loop.dat v(osc) v(ref) v(phi0) v(vctrl) v(ph)
echo "analysis done"
.endc
.end
