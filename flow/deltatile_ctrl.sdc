# deltatile_ctrl: timing constraints for the stock OpenROAD flow on asap7 (times in ps, loads
# in fF, as the platform's Liberty). Read by the flow at every step and again after the clock
# tree (post_cts.tcl), and by flow/report.tcl for the figures. The clocks are stated as they
# are in the loop; no path is declared false.

current_design deltatile_ctrl

# ---------------------------------------------------------------- clocks
# clk_ref: the 250 MHz reference, 20 ps edges through the tile's clock buffer. The registers of
# the logic take its falling edge (every part but regs) and its rising edge (regs' port).
set t_ref 4000.0
create_clock -name clk_ref -period $t_ref -waveform [list 0 [expr {$t_ref / 2}]] [get_ports clk_ref]

# clk_div: phi0, the divider edge retimed to the VCO (the retimer's first flop), at the
# reference's rate in lock. The loop holds phi0 ahead of the reference edge by the die's lock
# point L0 = (Iup / 16 Iu) x Tup. The budgets below take L0 at three sigma of a whole die's
# mismatch at every corner, with the pfd's reset delay and bb's replica as sixteen and eighteen
# static stages (the pfd cell), every device of the bias, the units, the up source and the pfd
# drawn, 30 seeds (schematic, 2026-12-21 UTC, development runs on the cells of this file's
# commit: the step bench's die table at tt, the pfd_dies driver at ss and ff): L0 nominal 618.7,
# mean 636.1, one sigma 40.4 ps at tt; 701.0, 715.4, 38.0 at ss; 629.1, 646.0, 45.6 at ff. From
# the lower of nominal and mean less three sigma to the higher plus three sigma, L0 lies within
# 492.3 ps (ff) to 829.4 ps (ss); the step bench's die table prints each run's L0 over its 30
# dies. A comparison's own timing moves phi0 earlier by tau VCO periods, tau the accumulator's
# residue less the DAC-gain trim's dither phase (rtl/dac_trim.sv, ORD2_N = 21): at N >= 21 the
# dither's phase w_n - 2 w_n-1 + w_n-2 lies within +-2 periods, so tau runs from -2 to 3, at
# Tv <= 190.5 ps (5.25 GHz and up): phi0 leads by 492.3 - 381.0 = 111.3 to 829.4 + 571.4 =
# 1400.8 ps; below N = 21 the first-order phase lies within +-1 period, tau from -1 to 2 at
# Tv <= 333.3 ps (3.0 GHz and up): 492.3 - 333.3 = 159.0 to 829.4 + 666.7 = 1496.1 ps. The whole
# range is 111.3 (the second order's low end) to 1496.1 ps (the first order's high end); the
# edge is placed at its mean, (111.3 + 1496.1) / 2 = 803.7 ps ahead, and the spread of +-692.4
# ps about it is this clock's uncertainty against clk_ref (below). (With the second order from
# N = 14, before the trim's cold start C3 (the failure note "The LMS trim in the logic bench",
# its last section), and the W12 cells' starved delay, the SDC took 684 ps ahead with +-740 ps.)
# phi0 is high
# for one VCO period (167 to 333 ps); only its rising edge clocks registers. Outside lock (band
# search, a channel hop) the two clocks keep no phase: the divider count crosses through a
# Gray code and a two-flop synchroniser (div_count), and a word that crosses once (n, f, the
# calibration fraction) is at worst taken a cycle late.
set phi0_lead 803.7
create_clock -name clk_div -period $t_ref \
    -waveform [list [expr {$t_ref - $phi0_lead}] [expr {$t_ref - $phi0_lead + 250.0}]] [get_ports clk_div]

# Uncertainty: 20 ps of edge jitter on each clock (the reference's and the retimed divider's,
# far less in lock), and between the two clocks the phase spread above (692.4 ps) besides:
# 712.4, taken up to 713.
set_clock_uncertainty 20 [get_clocks {clk_ref clk_div}]
set_clock_uncertainty -from [get_clocks clk_div] -to [get_clocks clk_ref] 713
set_clock_uncertainty -from [get_clocks clk_ref] -to [get_clocks clk_div] 713
set_clock_transition 20 [get_clocks {clk_ref clk_div}]

# On-chip variation: 5 % early and late on every cell and net delay, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- drive and load
# Inputs are driven by a tile buffer; every output drives one drvi inverter of the core (its
# input 2 gates of 2 fins, about 1 fF) through a short wire, or a flop of the tile's bus.
set data_inputs [list [get_ports bb] [get_ports rst_n] [get_ports reg_we] [get_ports {reg_addr[*]}] [get_ports {reg_wdata[*]}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk_ref clk_div}]
set_load 2.0 [all_outputs]

# ---------------------------------------------------------------- inputs
# The core's ports (bb in; k, band, icode, hold, fast and ratio out) meet the analog blocks, which
# see the reference and phi0 at the pins, so their budgets count from the clocks at the ports.
# bb: the pfd's bang-bang sample, a TSPC flop on the reference's rising edge, held for the
# whole reference period; the logic reads it on the falling edge. It settles within 150 ps of
# the rising edge (the flop's clock-to-output at ss), and 10 ps is its least.
set_input_delay -clock clk_ref -max 150 [get_ports bb]
set_input_delay -clock clk_ref -min 10 [get_ports bb]

# The register port and the reset: driven by flops of the tile's bus on the reference's rising
# edge, with a quarter of the period for the tile's wiring. The tile's flops hang on a clock tree
# like the logic's own, so these budgets count from the mean arrival of clk_ref at the logic's
# registers once the tree is built (signoff's at_mean_arrival; before the tree, from the port).
# rst_n is asserted at any time (asynchronous) and released by the tile's reset synchroniser in
# the clk_ref domain; its release is timed as recovery and removal at every register (the
# clk_div registers take it with the lock's phase, as above).
source /opt/signoff/sdc.tcl
set bus_clock [at_mean_arrival clk_ref]
set bus_inputs [list [get_ports rst_n] [get_ports reg_we] [get_ports {reg_addr[*]}] [get_ports {reg_wdata[*]}]]
set_input_delay {*}$bus_clock -max 1000 $bus_inputs
set_input_delay {*}$bus_clock -min 0 $bus_inputs

# ---------------------------------------------------------------- outputs to the core
# k, band, icode, hold and fast change on the reference's falling edge and must settle before
# the next comparison: phi0 comes up to 1496.1 ps ahead of the reference edge (above, L0 at
# three sigma: the first-order dither at 3.0 GHz, L0 + 2 Tv; the second order's L0 + 3 Tv at
# 5.25 GHz is 1400.8 ps), and the core's drvi inverter and the unit's switch take 100 ps more
# (spice/pfddac.sp: k changes while no unit conducts), so they are required 1596.1, taken up to
# 1597 ps, before the rising edge. At the slow Liberty corner these outputs had 103 ps of setup
# slack under -max 1524 (W12: settled 1627 ps before the edge), so the logic as routed then
# holds L0 up to 1627 - 100 - 666.7 = 860.3 ps at three sigma under this dither (the first
# order's 2 Tv at 3.0 GHz binds), against 829.4 ps here. They may not change until the
# comparison's units have stopped: the reset comes Tup after the later of the reference and phi1
# (Tup at most 660.1 ps: ss's 635.2 ps nominal and 8.30 ps one sigma over its 30 dies, above);
# phi1 comes Tv after phi0, so up to 333.3 - 159.0 = 174.3 ps after the reference when the
# first-order dither puts phi0 least ahead (the second order's 190.5 - 111.3 = 79.2 ps), so
# 834.4, taken up to 835 ps, after the reference edge.
set core_ref_outputs [list [get_ports {k[*]}] [get_ports {band[*]}] [get_ports {icode[*]}] [get_ports hold] [get_ports fast]]
set_output_delay -clock clk_ref -max 1597 $core_ref_outputs
set_output_delay -clock clk_ref -min -835 $core_ref_outputs

# ratio: from frac_acc on phi0's rising edge to the divider (spice/mmd.sp, the ratio-taking
# points). The ratio presented from one divider edge is taken 7.5 to 1.5 VCO periods before the
# next div edge, which comes half a period before phi0; so it must settle within (L - 8) Tv of
# phi0, L the length of the divider cycle then running, in VCO periods. The DAC-gain trim's
# dither (rtl/dac_trim.sv, ORD2_N = 21) moves the accumulator's carries, so L runs from N - 4 to
# N + 5 at N >= 21 and from N - 2 to N + 3 below (rtl/frac_acc.sv): L >= 10 at every N of 12 to
# 24. The budget (L - 8) Tv is least where Tv is least for its N, at the channel N + F with F
# just below 1 (Tv > 4000 / (N + 1) ps): at N = 12, L >= 10, 2 Tv > 2 x 307.7 = 615.4 ps; N =
# 13, 3 Tv > 857.1 ps; N = 20, 10 Tv > 1904.8 ps; at N = 21 (second order), L >= 17, 9 Tv >
# 1636.4 ps; so 615.4 ps at 12+63/64 (3.25 GHz) is the least. (With the second order from N =
# 14 the least was 2 Tv at N = 14; this file then took Tv at 3.5 GHz, 571 ps, where 14+63/64
# gives 533.3 ps.) The core's drv buffer takes 50 ps of it, so the ratio is required 4000 -
# 565.4 = 3434.6, taken up to 3435 ps, before the next phi0 edge. The previous ratio's last
# taking point lies 2 Tv before phi0, so any change after phi0 itself is safe (-min 0).
set_output_delay -clock clk_div -max 3435 [get_ports {ratio[*]}]
set_output_delay -clock clk_div -min 0 [get_ports {ratio[*]}]

# ---------------------------------------------------------------- outputs to the tile
# reg_rdata (registered on the rising edge), locked and cal_failed (falling edge): read by the
# tile's bus flops on the reference's rising edge, with a quarter of the period for its wiring.
# The budgets count from the mean arrival at the registers, as the inputs'.
set tile_outputs [list [get_ports {reg_rdata[*]}] [get_ports locked] [get_ports cal_failed]]
set_output_delay {*}$bus_clock -max 1000 $tile_outputs
set_output_delay {*}$bus_clock -min 0 $tile_outputs
