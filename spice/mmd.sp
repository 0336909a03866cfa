* mmd: the multi-modulus divider of deltatile. Divides clk (the VCO) by the binary ratio[4:0],
* 8 to 31; div is one pulse a cycle, one clk period wide.
*
* Ports: clk ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss
*   clk     the VCO (osc); loads it with 12 gates (cell 0's two flops and the output flop).
*   ratio*  the ratio bits from the logic, through drv buffers; each loads its driver with 2 gates
*           (a transmission gate's source and its wire), ratio4 with 2 gates of mmd_last.
*   div     the divider output, into retime.
*
* Topology: four TSPC 2/3 cells in a ripple chain with a mod chain running back (the
* asynchronous multi-modulus divider of Meninger's thesis, 6.1.1): X0 to X2 are div23, X3 is
* mmd_last (the range extension), XF is mmd_negff (the output flop).
*   Cell k is clocked by cell k-1's output o (cell 0 by clk) and divides by 2, or by 3 once a
*   cycle when its ratio bit is 1. Its mod output m rises at the clock edge at which it ends its
*   own output period while its mod input (m of cell k+1) is high, and lasts one of its input
*   periods; each m is thus retimed into its own cell's clock, so cell 0's m0 is tied to the
*   VCO's rising edge by one flop delay, whatever the delay along the chain.
*   ratio4 = 1: all four cells, N = 16 + 8 ratio3 + 4 ratio2 + 2 ratio1 + ratio0 (16 to 31).
*   ratio4 = 0: mmd_last holds its mod output high, so cell 2 ends the chain:
*   N = 8 + 4 ratio2 + 2 ratio1 + ratio0 (8 to 15); ratio3 is then unused. Changes of ratio4
*   in either direction give a right first cycle (mmd_last says why).
*   div = m0 moved by XF to the falling edge of clk: it rises half a VCO period (plus XF's
*   delay) after the rising edge E at which cell 0 ends the cycle, and falls one VCO period
*   later. The retimer's first flop samples it on the next rising edge, half a period away.
*
* Ratio-taking points (fixed in VCO periods Tv before E, for every ratio, since the last seven
* periods of every cycle hold no swallow):
*   ratio3, ratio4   at E - 7 Tv (mmd_last's end-of-cycle edge; in bypass its only edge)
*   ratio2           at E - 3 Tv (cell 2's m rises and closes its gate)
*   ratio1, ratio0   at E - 1 Tv (cell 1's m rises, closing the gates of cells 1 and 0), plus
*                    two gate delays
* and div rises at E + Tv/2 + XF's delay. So every bit is taken between 7.5 Tv and 1.5 Tv before
* a div rising edge (less XF's delay), and the ratio presented during cycle n (from div rising
* edge n to div rising edge n+1) sets the length of cycle n+1. The logic changes the bits after
* phi0 (div edge n retimed: half a VCO period plus the retimer's delay after it) and they have
* settled 521 ps after phi0 at the latest (flow/deltatile_ctrl.sdc, its ratio budget). With the
* DAC-gain trim's dither on, a divider cycle runs L = N - 4 to N + 5 periods (N - 2 to N + 3
* below N = 14; rtl/frac_acc.sv), L >= 10 at every N of 12 to 24. The earliest taking point for
* cycle n+1 lies (L - 7.5) Tv after div edge n, so the bits must settle within (L - 8) Tv of
* phi0: at least 2 Tv = 571 ps (N = 14 at 3.5 GHz), of which the core's drv buffer takes 50 ps.
* The latest taking point of the ratio before (1.5 Tv before div edge n) lies before phi0, so
* no change after phi0 can reach it.
*
* Transistors: 3 x 28 (div23) + 30 (mmd_last) + 9 (mmd_negff) = 123.
*
* Simulated, schematic netlists with wire_c = 0.15 fF, clock from a drv leaf, div loaded by
* retime, phi0 and phi1 by four 2-fin gates each (benches/dev/mmd_ratio.tcl, mmd_fmax.tcl,
* mmd_seq.tcl, mmd_power.tcl):
*   every ratio 8 to 31 divides exactly (every measured div period holds N clock periods) at
*   tt 3.0 GHz, tt 6.0 GHz, ss 6.5 GHz and ff 7.5 GHz; div is one pulse a cycle, 1.02 to 1.04 Tv
*   wide at vdd/2;
*   highest clock at which ratios 8, 9, 15, 17 and 31 all divide: ss 9.0 GHz (9.5 GHz fails),
*   ff 13.5 GHz or more (the highest tried); at tt, ratios 8, 15 and 31 divide at 8 GHz (at
*   10 GHz 8 and 15 divide and the run at 31 stopped on a solver error, so tt is >= 8 GHz);
*   ratio changing every cycle, applied 0.2 and 1.0 ns after the div rising edge (16/17,
*   15/16 with ratio4 changing, and 12 to 25 at random), tt 4 GHz: every cycle's length follows
*   the rule above;
*   power from the mmd's own supply at tt, 4 GHz, ratio 16: 8.0 uW (the charge of its clk
*   input is drawn by the clock's driver, the VCO in the loop, and is not in that figure).
* Not simulated: mismatch, doubled wire load, supply noise, temperatures other than each
* corner's own, the ratio sequences at ss and ff.
.subckt mmd clk ratio0 ratio1 ratio2 ratio3 ratio4 div vdd vss
* cell 0: clocked by the VCO; its ratio gate is driven by cell 1's mod pulse (mb1, m1)
X0 clk m1 ratio0 mb1 m1 o0 m0 mb0 vdd vss div23
X1 o0 m2 ratio1 mb1 m1 o1 m1 mb1 vdd vss div23
X2 o1 m3 ratio2 mb2 m2 o2 m2 mb2 vdd vss div23
X3 o2 ratio3 ratio4 m3 vdd vss mmd_last
XF clk mb0 div vdd vss mmd_negff
.ends
