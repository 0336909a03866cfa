# Known-answer tests of the noise bench's measurements without ngspice (benches/model/noise.tcl):
# the delay of the edges after each charge kick and its phase, the spectra as ngspice writes them,
# the icode table's line, a cell's devices and their parallel sets, the reset delay's chain of
# stages, the echoed values, the JSON writer.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model noise.tcl]
set fails 0
set passes 0
proc check {name cond} { global fails passes; if {!$cond} { puts "FAIL $name"; incr fails } else { puts "ok   $name"; incr passes } }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# A clock of period 250 ps; kicks at 4.25 periods apart, phase (k + 1) / 8 of the cycle after an
# edge; each kick delays every later edge by d_k: +0.3 ps, -0.2 ps, +0.1 ps, -0.4 ps.
set T 250e-12
set ds {0.3e-12 -0.2e-12 0.1e-12 -0.4e-12}
set kicks {}
for {set k 0} {$k < 4} {incr k} { lappend kicks [expr {1e-9 + (4 * $k + 2) * $T + ($k + 1) / 8.0 * $T}] }
set edges {}
for {set i 0} {$i < 24} {incr i} {
    set t [expr {1e-9 + $i * $T}]
    foreach tk $kicks d $ds { if {$t > $tk} { set t [expr {$t + $d}] } }
    lappend edges $t
}
set r [noise::kick_shifts $edges $kicks]
set ok 1
foreach d [dict get $r dt] want $ds { if {![near $d $want 1e-16]} { set ok 0 } }
check "each kick's delay, either sign" $ok
set ok 1
set k 0
foreach p [dict get $r phase] { if {![near $p [expr {($k + 1) / 8.0}] 3e-3]} { set ok 0 }; incr k }
check "each kick's phase after the last rising edge (the earlier kicks moved that edge by up to 2e-3 of a period)" $ok
check "a perfect clock fits with no residual" [expr {[dict get $r fit_rms] < 1e-16}]
# A clock of another period: the delays do not depend on it.
set edges2 {}
foreach t $edges { lappend edges2 [expr {1.02 * ($t - 1e-9) + 1e-9}] }
set kicks2 {}
foreach t $kicks { lappend kicks2 [expr {1.02 * ($t - 1e-9) + 1e-9}] }
set r2 [noise::kick_shifts $edges2 $kicks2]
check "a 2 % slower clock gives 1.02 times the delays" [near [lindex [dict get $r2 dt] 3] [expr {1.02 * -0.4e-12}] 1e-16]
# Failures: a kick with too few edges after it, edges out of order, words.
check "a kick at the end with no edges after it fails" [catch {noise::kick_shifts $edges [concat $kicks [lindex $edges end]]}]
check "edges out of order fail" [catch {noise::kick_shifts [lreverse $edges] $kicks}]
check "a word among the edges fails" [catch {noise::kick_shifts [lreplace $edges 3 3 soon] $kicks}]
check "too few edges fail" [catch {noise::kick_shifts [lrange $edges 0 5] [lrange $kicks 0 0]}]

# A kick's pulse through vdd/2 (W9 at tt: a rise 0.5 ps before kick 22 that fell 127.5 ps later):
# the clock above with falls half a period after each rise, and a 6 ps pulse 1 ps after kick 3
# while osc is low; the pulse is dropped, every edge kept, and the shifts read as before.
set falls {}
foreach t $edges { lappend falls [expr {$t + $T / 2}] }
set tg [expr {[lindex $kicks 2] + 1e-12}]
set rises_g [lsort -real [concat $edges $tg]]
set falls_g [lsort -real [concat $falls [expr {$tg + 6e-12}]]]
lassign [noise::kick_glitches $rises_g $falls_g $kicks $T] kept dropped
check "a kick's pulse through vdd/2 is dropped, the ring's edges kept" [expr {$kept eq $edges && [llength $dropped] == 1 && [near [lindex $dropped 0] $tg 1e-18]}]
set r3 [noise::kick_shifts $kept $kicks]
check "with the pulse dropped the shifts are the known ones" [near [lindex [dict get $r3 dt] 2] 0.1e-12 1e-16]
check "with the pulse kept the kick reads a slipped edge, which fails" [catch {noise::check_shifts [dict get [noise::kick_shifts $rises_g $kicks] dt] $T}]
check "no pulse: nothing dropped" [expr {[lindex [noise::kick_glitches $edges $falls $kicks $T] 1] eq {}}]
set tn [expr {[lindex $kicks 1] + 0.6 * $T}]
check "a narrow pulse with no kick before it fails" [catch {noise::kick_glitches [lsort -real [concat $edges $tn]] [lsort -real [concat $falls [expr {$tn + 5e-12}]]] $kicks $T}]
check "the shifts of a few picoseconds pass, a quarter period fails, either sign" [expr {[noise::check_shifts $ds $T] == 4 && [catch {noise::check_shifts {1e-12 -62.5e-12} $T}] && [catch {noise::check_shifts {62.5e-12} $T}] && ![catch {noise::check_shifts {62.4e-12} $T}]}]
check "a word among the shifts fails; no period fails" [expr {[catch {noise::check_shifts {1e-12 x} $T}] && [catch {noise::kick_glitches $edges $falls $kicks 0}]}]

# Spectra: ngspice writes densities per root hertz; the reader squares them.
lassign [noise::read_spectrum [file join $here cases noise spectrum.nsd]] f p
check "spectrum frequencies" [expr {[llength $f] == 3 && [near [lindex $f 2] 1e5 1e-6]}]
check "spectrum squared: (2e-10)^2 = 4e-20" [near [lindex $p 0] 4e-20 1e-30]
check "spectrum squared: (5e-11)^2 = 2.5e-21" [near [lindex $p 2] 2.5e-21 1e-31]
check "a garbled spectrum fails" [catch {noise::read_spectrum [file join $here cases noise spectrum_garbled.nsd]}]
check "frequencies out of order fail" [catch {noise::read_spectrum [file join $here cases noise spectrum_order.nsd]}]
check "a missing spectrum fails" [catch {noise::read_spectrum [file join $here cases noise none.nsd]}]

# The icode table: eight codes from the one line.
check "the icode table holds eight codes 0..15" [expr {[llength [noise::icode_table]] == 8 && [lsort -integer [noise::icode_table]] eq [lsort -integer [lmap c [noise::icode_table] {expr {$c >= 0 && $c <= 15 ? $c : "bad"}}]]}]
check "an icode outside 0..15 fails" [catch {noise::icode_rails 16}]
check "icode 7 as rails" [expr {[noise::icode_rails 7] eq {vdd vdd vdd 0}}]

# A cell's device, from a netlist.
set nl [file join $here cases noise cells.sp]
check "a device of a cell" [expr {[noise::cell_device $nl pfd nd5] eq {pmos_lvt l=80n nfin=2}}]
check "the same name in another cell is not taken" [expr {[noise::cell_device $nl other nd5] eq {pmos_lvt l=20n nfin=7}}]
check "a missing device fails" [catch {noise::cell_device $nl pfd nd9}]
check "a device's nodes" [expr {[noise::cell_nodes $nl pfd nd5] eq {ds vbd vdd vdd}}]
check "a missing cell fails" [catch {noise::cell_device $nl nocell nd5}]

# The reset delay's chain of static stages, traced from dn to nad in the netlist.
set cn [file join $here cases noise chain.sp]
set ch [noise::delay_chain $cn pfd dn nad]
check "the chain's stages in order" [expr {[lmap s $ch {list [dict get $s in] [dict get $s out]}] eq {{dn d1} {d1 d2} {d2 nad}}}]
check "a stage's devices: pmos, nmos, then its MOS gate load" [expr {[lmap d [dict get [lindex $ch 1] devices] {lindex $d 0}] eq {ndp2 ndn2 ndc2}}]
check "the last stage's load only, not the gates that read nad" [expr {[lmap d [dict get [lindex $ch 2] devices] {lindex $d 0}] eq {ndp3 ndn3 ndc3}}]
check "a stage's deck lines on in, out, vdd and 0" [expr {[noise::stage_lines [lindex $ch 0]] eq "ndp1 out in vdd vdd pmos_slvt l=20n nfin=1\nndn1 out in 0 0 nmos_slvt l=20n nfin=1\nndc1 0 out 0 0 nmos_slvt l=200n nfin=8"}]
check "a chain with a stage lacking its pmos fails" [expr {[catch {noise::delay_chain $cn pfd_open dn d2} e] && [string match "*no single static stage on node d1 (0 pmos, 1 nmos)*" $e]}]
check "a node that drives two stages fails" [expr {[catch {noise::delay_chain $cn pfd_two dn d1} e] && [string match "*no single static stage on node dn (1 pmos, 2 nmos)*" $e]}]
check "a chain that returns to a node fails" [expr {[catch {noise::delay_chain $cn pfd_ring dn nad} e] && [string match "*returns to node dn*" $e]}]
check "a chain that runs past its end fails" [expr {[catch {noise::delay_chain $cn pfd dn nowhere} e] && [string match "*no single static stage on node nad*" $e]}]
check "a chain from a node to itself fails" [expr {[catch {noise::delay_chain $cn pfd nad nad} e] && [string match "*is empty*" $e]}]

# The stage's devices from the netlist, every instance as drawn, and their parallel sets.
set sp [file join $here cases noise stage_parallel.sp]
lassign [noise::cell_devices $sp stage 1] ports devs
check "every instance of the stage, in order" [expr {[lmap d $devs {lindex $d 0}] eq {n1 n1_2 n2 nfoot nfoot_b nfloor nlong}}]
check "the stage's ports" [expr {$ports eq {in out vctrl vbp vdd vss}}]
check "an instance's nodes and tail" [expr {[lindex $devs 1] eq {n1_2 out in ps vdd {pmos_lvt l=20n nfin=64}}}]
check "parallel sets: same nodes, model and length, whatever the names; another gate or length is another device" \
    [expr {[noise::parallel_sets $devs] eq {n1 n1 n2 nfoot nfoot nfloor nlong}}]
check "sets in the other order: named by the first instance" \
    [expr {[noise::parallel_sets [lreverse $devs]] eq {nlong nfloor nfoot_b nfoot_b n2 n1_2 n1_2}}]
foreach {cell what} {stage_garbled "a device line with too few words" stage_nonfin "a device without nfin=" \
        stage_twice "a device name given twice" stage_other "an element of another kind (M)" \
        stage_sub "a subcircuit instance" stage_cont "a continuation line" nocell "a missing cell"} {
    check "the stage measurement refuses $what" [catch {noise::cell_devices $sp $cell 1}]
}
check "without strict, a cell's devices are read as before (pfd's use)" [expr {[llength [lindex [noise::cell_devices $sp stage_other] 1]] == 1}]

# Echoed values: every echo line of a deck goes to its values file; a value is read once.
set t [noise::redirect_echoes "op\necho a = \$&v(x)\nlet b = 1\necho c = 2 > f\n" d.val]
check "echo lines redirected, other lines untouched" [expr {$t eq "op\necho a = \$&v(x) >> d.val\nlet b = 1\necho c = 2 > f\n"}]
set vals "t_11_n4_5 = -0.69227\nt_12_n4_4 = -0.69227\nt_12_n4_5 = -6.9e-01\n"
check "a value read from its line" [near [noise::echoed $vals t_12_n4_5] -0.69 1e-12]
check "a name that is a prefix of another is not taken for it" [catch {noise::echoed $vals t_12_n4}]
check "a line split by a note (as the joint log of 07:33 had it) gives no value" \
    [catch {noise::echoed "t_12_Note: Starting dynamic gmin stepping\nn4_5 = -0.69227\n" t_12_n4_5}]
check "a value given twice fails" [catch {noise::echoed "a = 1\na = 2\n" a}]
check "a word for a value fails" [catch {noise::echoed "a = soon\n" a}]

# JSON: numbers, lists, nested dicts, strings.
set j [noise::json_value [dict create a 1.5 b {1 2 3} c [dict create d {{1 2} {3 4}}] name tt]]
check "json of a list of names stays a list" [expr {[noise::json_value {n1 n2 n3 n4}] eq {["n1", "n2", "n3", "n4"]}}]
check "json of a nested dict" [expr {$j eq {{"a": 1.5, "b": [1.0, 2.0, 3.0], "c": {"d": [[1.0, 2.0], [3.0, 4.0]]}, "name": "tt"}}}]

puts "$passes passed, $fails failed"
exit [expr {$fails ? 1 : 0}]
