# deltatile_ctrl: timing constraints for the stock OpenROAD flow on asap7 (times in ps, loads
# in fF, as the platform's Liberty). Read by the flow at every step and again after the clock
# tree (post_cts.tcl), and by flow/report.tcl for the figures. The clocks are stated as they
# are in the loop: in lock, and phi0 besides at the fastest rate that any state makes (band search
# at band 7 on the fastest ring of the operating range). No path is
# declared false but the crossings through synchronisers, which have no phase to time (the
# last section), and clk_div's band-search rate against clk_ref (a clock group).

current_design deltatile_ctrl

# ---------------------------------------------------------------- clocks
# clk_ref: the 250 MHz reference, 20 ps edges through the tile's clock buffer. The registers of
# the logic take its falling edge (every part but regs) and its rising edge (regs' port).
set t_ref 4000.0
create_clock -name clk_ref -period $t_ref -waveform [list 0 [expr {$t_ref / 2}]] [get_ports clk_ref]

# clk_div: phi0, the divider edge retimed to the VCO (the retimer's first flop), at the
# reference's rate in lock. The loop holds phi0 ahead of the reference edge by the die's lock
# point L0 = (Iup / 16 Iu) x Tup. The budgets below take L0 at three sigma of a whole die's
# mismatch at every corner, from W18's die tables (the step bench's die table at tt, ss and ff,
# 30 dies each, every device of the bias, the units, the up source and the pfd drawn, the pfd's
# reset delay and bb's replica as sixteen and eighteen static stages, the bias with its icode
# branches as a thermometer; `.ci/run` on a clean clone of the design of 2026-12-22 07:44 UTC,
# schematic): L0 nominal 618.7, mean 610.0, one sigma 52.5 ps at tt; 701.0, 694.7, 37.3 at ss;
# 629.2, 615.6, 58.3 at ff. From the lower of nominal and mean less three sigma to the higher
# plus three sigma: 452.5 to 776.2 ps at tt, 582.8 to 812.9 at ss, 440.7 to 804.1 at ff (the
# tables' own unrounded figures give 440.9 and 813.0), so L0 lies within 440.7 ps (ff) to 813.0
# ps (ss), the wider end of each taken; the least die of the 90 is ff's at 455.3 ps. (The
# tables of 2026-12-21, the bias's binary branches, gave 492.3 to 829.4 ps and this file took
# 803.7 ps ahead with +-692.4 ps from them.) A comparison's own timing moves phi0 earlier by tau
# VCO periods, tau the accumulator's residue less the DAC-gain trim's dither phase
# (rtl/dac_trim.sv, ORD2_N = 21): at N >= 21 the dither's phase w_n - 2 w_n-1 + w_n-2 lies
# within +-2 periods, so tau runs from -2 to 3, at Tv <= 190.5 ps (5.25 GHz and up): phi0 leads
# by 440.7 - 381.0 = 59.7 to 813.0 + 571.4 = 1384.4 ps; below N = 21 the first-order phase
# lies within +-1 period, tau from -1 to 2 at Tv <= 333.3 ps (3.0 GHz and up): 440.7 - 333.3 =
# 107.4 to 813.0 + 666.7 = 1479.7 ps. The whole range is 59.7 (the second order's low end) to
# 1479.7 ps (the first order's high end); the edge is placed at its mean, (59.7 + 1479.7) / 2 =
# 769.7 ps ahead, and the spread of +-710.0 ps about it is this clock's uncertainty against
# clk_ref (below). (With the second order from N = 14, before the trim's cold start C3 (the
# failure note "The LMS trim in the logic bench", its last section), and the W12 cells' starved
# delay, the SDC took 684 ps ahead with +-740 ps.) phi0 is high for one VCO period (167 to 333
# ps); only its rising edge clocks registers.
#
# This clock times what holds only in lock: the crossings made once a comparison, each taken
# by a register at its receiving edge with the lock's phase between the two clocks (the
# residue, its dither phase and its shape correction from frac_acc to res_q, phi_q and corr_q
# on clk_ref's falling edge; the trim's dither phase to phase_d on phi0's rising edge, taken
# whole and passed on by a second clk_div register, phase_q: a word taken torn, twice or not at
# all moves only that edge's difference and heals at the next edge, rtl/frac_acc.sv). Outside
# lock (band search, a channel hop) the two clocks keep no phase, and the paths that must hold
# then go through synchronisers (the divider count, the channel word, the reset: below,
# "Crossings through synchronisers").
set phi0_lead 769.7
create_clock -name clk_div -period $t_ref \
    -waveform [list [expr {$t_ref - $phi0_lead}] [expr {$t_ref - $phi0_lead + 250.0}]] [get_ports clk_div]

# clk_div_bs: the same port at the fastest rate that any state of the loop makes on any ring
# that the operating range gives, for clk_div's own paths (frac_acc, the divider count, the words
# taken on phi0, the ratio to the divider). The ring and the logic share a die's supply and
# temperature but not its process (the ring's starved LVT stages and the logic's RVT cells need not
# sit at one process corner), so every Liberty corner is timed against the fastest ring of the
# range: the ff process at the top of the supply, 0.735 V, at -40 C or 125 C, whichever is faster.
# The states, at that ring (the ring bench's curves: `RING_POINTS=3 signoff sim
# signoff/deltatile.toml ring --corner ff --at temp=-40,125 --out build/ring_ff3`, 2026-12-22
# 19:01 to 19:04 UTC, commit 9d3524e, schematic, three points a band, the window's ends and its
# middle, which is band search's preset):
#   - band search: vctrl held at its preset, every band tried with N + F as the channel gives it
#     and no dither (the trim's dither has ended before the search: seq.sv's S_RESET waits for
#     it), so the divider's cycle is N or N + 1 VCO periods. Band 7 at the preset runs at
#     10.156 GHz at -40 C (vctrl 0.3710 V; 8.467 GHz at 125 C, vctrl 0.3663 V), so at N = 12, the
#     least N in use, phi0 comes every 12 / 10.156 GHz = 1181.6 ps (1417.3 ps at 125 C). This is
#     the fastest of the states here.
#   - a restart (a channel write, 24 -> 12) while the ring still runs at the old channel: at most
#     (24 + 65535/65536) x 250 MHz = 6.25 GHz over N = 12, 1920 ps; with the ring pulled to the
#     top of the window (0.6203 V at -40 C) in the highest band that band search picks for any
#     channel at this ring (band 5 at -40 C: 9.022 GHz there; band 6 at 125 C, 8.575 GHz at 0.5329
#     V), over N = 12: 1330.1 ps (1399.5 ps at 125 C).
#   - pull-in: the ring at the top of the window in the band picked for the channel, over the
#     channel's N: at most 4.757 GHz / 12 = 2522.5 ps (band 0 at 12+F, -40 C; 2798.9 ps at 125 C).
#   - in lock and in the trim's cold start the reference's rate, 4000 ps; a cycle of N - 4 (a
#     torn phase word, or the dither's carries) at the least channel, 8 periods at 3.0 GHz and up,
#     2.67 ns.
# (The model bench's curves at ff, model/params_ff.json, give band 7 at the preset 10.142 GHz,
# 1183.1 ps, the same ring at the same corner.) So clk_div_bs is 1181.6 ps, taken down to 1181, with
# a VCO period of 98.47 ps, taken down to 98.4, at every Liberty corner: the slow one (SS,
# 0.63 V), which binds, the fast one (FF, 0.77 V) and the typical one (power only).
# flow/report.tcl names the corner that it times (::liberty_corner), and a corner that this file
# does not know stops it. (This file timed each Liberty corner at its own process corner's ring
# before, the slow one at ss's 2127 ps, the fast one at ff's 1183 ps; the ff ring against the slow
# Liberty corner then failed by -472.4 ps on frac_acc's path from f_d to the ratio, some 1.6 ns
# routed, which rtl/frac_acc.sv now makes in a carry-save and parallel-prefix sum.)
# On the routed logic at the slow Liberty corner with this period (`SIGNOFF_DIR=build/fl-sdc
# tclsh flow/run.tcl`, 2026-12-22 19:51 to 20:12 UTC, commit 4a5359c, the flow's figures, and the
# same routed design timed again for the paths named here): frac_acc's worst path, phase_q to the
# ratio's register, +123.49 ps (1003 ps from the clock pin to the register's input), f_d to the
# ratio's register +127.57 ps; the worst setup slack of the slow corner, +70.22 ps, is the ratio
# outputs' against this clock (below); the capture's path (the last section) +81.96 ps.
# The clock is high for one VCO period. phi0 runs at one rate at a time: the two clocks of the
# port are physically exclusive; against clk_ref this one has no phase (asynchronous), so the
# crossings are timed by clk_div alone. Its rate is not the lock's, so the logic's power (at
# 250 MHz, flow/report.tcl) is taken without it.
# The period, the VCO period at band 7 and the ratio's budget (below), in ps.
set t_div_bs 1181.0
set tv_div_bs 98.4
set ratio_bs_max 838
if {[info exists ::liberty_corner] && $::liberty_corner ni {slow typical fast}} {
    error "deltatile_ctrl.sdc: no band-search period for the Liberty corner '$::liberty_corner'"
}
# The flow's clock tree step takes one clock a port (it stops on "Clock clk_div_bs overlaps a
# previous clock"), and it reads the SDC that the placement wrote: so the port carries clk_div
# alone until the tree is built (the flow's floorplan and placement), and both clocks from the
# tree on (post_cts.tcl, the routing, flow/report.tcl) and in the output check before the
# layout (flow/port_sta.tcl names its corner).
set div_bs_stated [expr {[info exists ::liberty_corner] || ([info exists ::clock_tree_built] && $::clock_tree_built)}]
if {$div_bs_stated} {
    create_clock -name clk_div_bs -add -period $t_div_bs -waveform [list 0 $tv_div_bs] [get_ports clk_div]
    set_clock_groups -name div_rates -physically_exclusive -group [get_clocks clk_div] -group [get_clocks clk_div_bs]
    set_clock_groups -name div_search -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div_bs]
    set ::power_clocks_left_out {clk_div_bs}
}

# Uncertainty: 20 ps of edge jitter on each clock (the reference's and the retimed divider's,
# far less in lock), and between the two clocks in lock the phase spread above (710.0 ps)
# besides: 730.0, taken as 730.
set_clock_uncertainty 20 [all_clocks]
set_clock_uncertainty -from [get_clocks clk_div] -to [get_clocks clk_ref] 730
set_clock_uncertainty -from [get_clocks clk_ref] -to [get_clocks clk_div] 730
set_clock_transition 20 [all_clocks]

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
# the clk_ref domain; its release is timed as recovery and removal at every clk_ref register,
# and it reaches the clk_div registers through the logic's own reset synchroniser
# (rtl/rst_sync.sv; the last section).
source /opt/signoff/sdc.tcl
set bus_clock [at_mean_arrival clk_ref]
set bus_inputs [list [get_ports rst_n] [get_ports reg_we] [get_ports {reg_addr[*]}] [get_ports {reg_wdata[*]}]]
set_input_delay {*}$bus_clock -max 1000 $bus_inputs
set_input_delay {*}$bus_clock -min 0 $bus_inputs

# ---------------------------------------------------------------- outputs to the core
# k, band, icode, hold and fast change on the reference's falling edge and must settle before
# the next comparison: phi0 comes up to 1479.7 ps ahead of the reference edge (above, L0 at
# three sigma: the first-order dither at 3.0 GHz, L0 + 2 Tv; the second order's L0 + 3 Tv at
# 5.25 GHz is 1384.4 ps), and the core's drvi inverter and the unit's switch take 100 ps more
# (spice/pfddac.sp: k changes while no unit conducts), so they are required 1579.7, taken up to
# 1580 ps, before the rising edge. At the slow Liberty corner they settled by 2318.5 ps after the
# reference edge on the routed logic (band[0]: the falling edge at 2000, the clock tree and the
# flop's clock inverter 193.5 ps, the flop 99.1, its inverter to the pin 25.5; the flow's
# figures of `signoff sim signoff/deltatile.toml flow --corner tt --out build/fl4`, 2026-12-22
# 12:20 to 12:33 UTC, the logic with the channel's handshake and the reset synchroniser), 81.5
# ps inside this budget, so the logic as routed holds L0 up to 813.0 + 81.5 = 894.5 ps at three
# sigma under the first order's 2 Tv at 3.0 GHz.
# They may not change until the comparison's units have stopped: the reset comes Tup after the
# later of the reference and phi1 (Tup at most 661.8 ps: ss's mean 635.5 ps and 8.77 ps one
# sigma over its 30 dies in W18's die table, the higher of its nominal and mean plus three
# sigma); phi1 comes Tv after phi0, so up to 333.3 - 107.4 = 225.9 ps after the reference when
# the first-order dither puts phi0 least ahead (the second order's 190.5 - 59.7 = 130.8 ps), so
# 887.7, taken up to 888 ps, after the reference edge.
set core_ref_outputs [list [get_ports {k[*]}] [get_ports {band[*]}] [get_ports {icode[*]}] [get_ports hold] [get_ports fast]]
set_output_delay -clock clk_ref -max 1580 $core_ref_outputs
set_output_delay -clock clk_ref -min -888 $core_ref_outputs

# ratio: from frac_acc on phi0's rising edge to the divider (spice/mmd.sp, the ratio-taking
# points). The ratio presented from one divider edge is taken 7.5 to 1.5 VCO periods before the
# next div edge, which comes half a period before phi0; so it must settle within (L - 8) Tv of
# phi0, L the length of the divider cycle then running, in VCO periods. The DAC-gain trim's
# dither (rtl/dac_trim.sv, ORD2_N = 21) moves the accumulator's carries, so L runs from N - 4 to
# N + 5 at N >= 21 and from N - 2 to N + 3 below (rtl/frac_acc.sv): L >= 10 at every N of 12 to
# 24. (Outside lock a torn phase word, one edge's difference, can make one cycle N - 4 to N + 5
# at any N: at N = 12 down to 8, the divider's least ratio, whose ratio may then be taken a cycle
# late; the dither runs only in TRIM and LOCKED, and a word is torn only where phi0 meets
# clk_ref's falling edge, a slip; the next edge heals it.) The budget (L - 8) Tv is least where Tv is least for its N, at the channel N + F with F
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

# ---------------------------------------------------------------- band search's rate
# The ratio at clk_div_bs's rate: the divider takes it 7.5 to 1.5 VCO periods before its next
# edge (the ratio's budget above), and in band search the cycle is N or N + 1 periods with no
# dither, so L >= 12 at N = 12, and the ratio must settle within (12 - 8) Tv of phi0 at band 7's
# preset on the fastest ring, less the drv buffer's 50 ps: 4 x 98.47 - 50 = 343.9 ps, required
# 1181 - 343.9 = 837.1, taken up to 838 ps, before the next edge of clk_div_bs. (A restart's
# cycles over the old ring, above, run at 1330 ps and more with Tv of 110.8 ps and more: a
# looser budget.) On the routed logic at the slow Liberty corner (the flow run named under
# clk_div_bs) ratio[3] settled 252.78 ps after the port's edge (the clock tree 118.6 ps, the
# flop 106.3, its inverter to the pin 27.6), +70.22 ps inside this budget less the clock's 20 ps
# of uncertainty: the slow corner's worst setup slack. The lines add to the ratio's budget
# against clk_div (-add_delay), which they would otherwise replace.
if {$div_bs_stated} {
    set_output_delay -clock clk_div_bs -max $ratio_bs_max -add_delay [get_ports {ratio[*]}]
    set_output_delay -clock clk_div_bs -min 0 -add_delay [get_ports {ratio[*]}]
}

# ---------------------------------------------------------------- crossings through synchronisers
# The registers of a synchroniser, found by their pins in the netlist (the flow's flat names:
# the RTL's instance path and register, then the flop's index and the cell Yosys made of it),
# with the count that the RTL gives; a name that finds another count stops the SDC, so that a
# renamed register cannot leave its crossing to be timed as a synchronous path.
proc sync_pins {pattern count} {
    set pins [get_pins -quiet $pattern]
    if {[llength $pins] != $count} {
        error "deltatile_ctrl.sdc: $pattern names [llength $pins] pins, not $count"
    }
    return $pins
}

# div_count: the divider count crosses from clk_div to clk_ref's falling edge as a 10-bit Gray
# code (gray_d; its top bit is bin_d's, which synthesis keeps as one flop) into a two-flop
# synchroniser (s1, s2), at any phase between the clocks (band search, a channel hop, lock). A
# sample taken while the code moves reads the old or the new count if no bit's path into s1 (its
# capture registers u_cnt.u_s1, rtl/cdc_capture.sv) is
# longer than one count, the fastest clk_div period (clk_div_bs's period): the paths into s1
# are held to that with the clocks' latency left out (the skew between the two trees is the
# sampling's phase, which the code makes free), and they have no hold check (s1 may take either
# count).
set gray_to [sync_pins {u_cnt.u_s1.q[*]$_DFF*/D} 10]
set_max_delay -ignore_clock_latency -to $gray_to $t_div_bs
set_false_path -hold -to $gray_to

# rst_sync (u_rsync): rst_n is released in the clk_ref domain, at no phase to clk_div; its rise
# reaches the clk_div domain through the two flops s1 and s2 (the instance's only registers;
# synthesis names them after their outputs, edge1 and rst_div_n), which it clears and releases
# itself. Their release is the synchroniser's own crossing (s1 may take the rise a cycle late,
# s2 takes s1): rst_n's paths to their reset pins are not timed. Their output rst_div_n is the
# asynchronous reset of every other clk_div register, timed as recovery and removal against
# clk_div's edges (both clocks of the port): the release leaves s2 on a clk_div edge and must
# reach every register within the period.
set rsync_clk [sync_pins {u_rsync.*/CLK} 2]
set_false_path -from [get_ports rst_n] -to [get_cells -of_objects $rsync_clk]

# chan_cross (u_chan): the channel word crosses from clk_ref to clk_div through a full
# handshake. The request toggle req passes r1 and r2 on clk_div, and its acknowledge r3 passes
# a1 and a2 on clk_ref: their first flops take a bit that moves at no phase to their clock. The
# holding word x_n, x_f changes on the edge that toggles req and then stands still until the
# clk_div side has loaded it into n_d, f_d (the capture registers u_chan.u_word, rtl/cdc_capture.sv;
# r1 and a1 are u_chan.u_r1 and u_chan.u_a1) on the edge at which r2 differs from r3, two clk_div
# edges after r1 took the toggle at the soonest: so x_n and x_f must reach n_d and f_d within
# one clk_div period, and the toggle and its acknowledge reach their first flops within one
# period too (the latency the handshake counts on). All of these are held to the band-search
# period with the clocks' latency left out, and have no hold check (the word stands still while
# it is taken; a synchroniser's first flop may take either value).
set chan_word_from [concat [sync_pins {u_chan.x_n[*]$*/CLK} 5] [sync_pins {u_chan.x_f[*]$*/CLK} 16]]
set chan_word_to [sync_pins {u_chan.u_word.q[*]$*/D} 21]
set_max_delay -ignore_clock_latency -from $chan_word_from -to $chan_word_to $t_div_bs
set_false_path -hold -from $chan_word_from -to $chan_word_to
set chan_sync_to [concat [sync_pins {u_chan.u_r1.q$*/D} 1] [sync_pins {u_chan.u_a1.q$*/D} 1]]
set_max_delay -ignore_clock_latency -to $chan_sync_to $t_div_bs
set_false_path -hold -to $chan_sync_to

# The trim's phase into clk_div (rtl/deltatile_ctrl.sv): phase_d, the capture (the capture register
# u_phase_d, rtl/cdc_capture.sv), takes trim_ph
# (clk_ref's falling edge) on phi0's rising edge at any phase to it outside lock, so its flops may
# go metastable; phase_q, the second stage, takes phase_d at the next edge and alone feeds
# frac_acc. What a capture has to settle in is the clk_div period less the path from the capture to
# the second stage: that path is held to 300 ps (a flop's clock-to-output and a short wire, with
# the clocks' latency counted), which leaves 1181 - 300 = 881 ps less the second stage's setup at
# the fastest rate (clk_div_bs) and 3.75 ns in lock. (The path from trim_ph to the capture is the
# crossing itself, timed in lock by clk_div against clk_ref's falling edge above; the capture's
# word, torn or late, heals at the next edge: rtl/frac_acc.sv.) On the routed logic at the slow
# Liberty corner (the flow run named under clk_div_bs) the path took 267.43 ps with the clocks'
# latency (phase_d[1] to phase_q[1]: the capture's clock pin at 114.8 ps, its output 88.0, a hold
# buffer and the inverter of the second stage's input 63.7), +81.96 ps. These flops also set the
# fast corner's worst setup and hold slacks (+190.52 and +14.60 ps) and the slow corner's worst
# hold (+54.64 ps): a direct path between two flops of one clock, its hold repaired by buffers.
set phase_cap_from [sync_pins {u_phase_d.q[*]$_DFF*/CLK} 18]
set phase_cap_to [sync_pins {phase_q[*]$_DFF*/D} 18]
set_max_delay 300 -from $phase_cap_from -to $phase_cap_to
