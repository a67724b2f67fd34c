package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require dvcc
package require rt
source [file join $root tests compare.tcl]
source [file join $root benches reference.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set typical {name tt process tt temp 27}
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# The product's lines of 62.5 nA and 1 uA at fo 318.3 kHz, with line
# resistances of the tests' own (667 kOhm and 105 kOhm). The product's sink
# leg reads about 130 kOhm, so its sink line takes 8 C units, not 10.
set impedances {tail 667e3 sink 105e3}
set product [reference::size 62.5e-9 1e-6 $impedances 318.3e3]

# MIRROR
test reference-lines-1 {the product's lines are one tail unit and sixteen sink units} -body {
    dict get [reference::lines 62.5e-9 1e-6] tail
} -result 1

test reference-lines-2 {a third of the unit current takes three tail units} -body {
    set lines [reference::lines 93.75e-9 1e-6]
    list [dict get $lines tail] [dict get $lines sink] [format %.4g [dict get $lines unit]]
} -result {3 32 3.125e-08}

# 16.0784 is 0.49 % over 16 and 16.0816 0.51 %, which needs seven tail units
# (113 / 7 is 0.38 % over).
test reference-lines-3 {a sink line just inside and just outside the tolerance} -body {
    set inside [reference::lines 1e-7 [expr {16.0784e-7}]]
    set outside [reference::lines 1e-7 [expr {16.0816e-7}]]
    list [dict get $inside tail] [dict get $inside sink] [dict get $outside tail] [dict get $outside sink]
} -result {1 16 7 113}

test reference-lines-4 {a ratio that no eight tail units reach fails} -body {
    reference::lines 1e-6 0.1234567e-6
} -returnCodes error -match glob -result {no mirror of at most 8 tail units*}

test reference-lines-5 {a line current that is no positive number fails} -body {
    list [catch {reference::lines 0 1e-6}] [catch {reference::lines 1e-7 abc}] [catch {reference::lines 1e-7 -1e-6}]
} -result {1 1 1}

# Nine eighths misses by 11 % with one tail unit and by 1.6 % with seven.
test reference-lines-6 {a sink line of nine eighths takes all eight tail units} -body {
    set lines [reference::lines 1e-6 1.125e-6]
    list [dict get $lines tail] [dict get $lines sink]
} -result {8 9}

test reference-lines-7 {a sink line of zero is refused by the current check} -body {
    reference::lines 1e-7 0
} -returnCodes error -result {a line current is a positive number of A, not: 0}

test reference-legs-1 {each core leg aims at 0.5 uA in whole PMOS units} -body {
    list [reference::leg_units 62.5e-9] [reference::leg_units 0.3e-6] [reference::leg_units 2e-6] \
        [format %.4g [reference::legs 62.5e-9 1e-6]]
} -result {8 2 1 1e-06}

# CORE
# Below threshold M1 minus M2 is n UT ln K, so Rref is about n UT ln 4 / 0.5 uA
# with the slope factor n near 1.3 for these devices. M2's body stays at vss,
# and the kit's model does not cancel n against the body effect.
test reference-core-1 {Rref of the product against n UT ln K / I by hand} -body {
    set thermal [expr {$boltzmann * 300.15 / $charge}]
    set hand [expr {1.3 * $thermal * log(4) / 0.5e-6}]
    concat [miss Rref [dict get $product resistor ohm] $hand 0.10] \
        [list [dict get $product ratio] [dict get $product core_units] [dict get $product leg_units]]
} -result {4 8 8}

test reference-core-2 {M2 twice as wide needs Rref in the ratio of ln 8 to ln 4} -body {
    set wide [reference::needed [dict replace $product ratio 8] 0.5e-6]
    miss ratio [expr {$wide / [dict get $product resistor ohm]}] [expr {log(8) / log(4)}] 0.06
} -result {}

test reference-core-3 {the leg current at tt and 27 C is the aimed one} -body {
    miss leg [reference::current $product $typical] 0.5e-6 0.01
} -result {}

# With R(T) every current goes as T / R(T): 398.15 / 300.15 / 0.784 at 125 C
# and 233.15 / 300.15 / 1.178 at -40 C, where the R unit's heads move the
# body's ratios a little.
test reference-core-4 {the leg current rises with temperature as T over R(T)} -body {
    set hot [expr {[reference::current $product {name tt_hot process tt temp 125}] / 0.5e-6}]
    set cold [expr {[reference::current $product {name tt_cold process tt temp -40}] / 0.5e-6}]
    concat [miss hot $hot [expr {398.15 / 300.15 / 0.784}] 0.03] [miss cold $cold [expr {233.15 / 300.15 / 1.178}] 0.03]
} -result {}

test reference-core-5 {the flat body leaves only the temperature} -body {
    miss hot [expr {[reference::current $product {name tt_hot process tt temp 125} 1] / 0.5e-6}] \
        [expr {398.15 / 300.15}] 0.03
} -result {}

test reference-core-6 {a body bias outside the tables fails} -body {
    reference::vgs tt 1e-8 0.25 0.9
} -returnCodes error -result {Vsb 0.25 V is outside the tables (0 to 0.2 V)}

test reference-core-7 {an unknown corner fails} -body {
    reference::current $product {name nokit process nokit temp 27}
} -returnCodes error -match glob -result {unknown kit section nokit*}

test reference-core-8 {a negative body bias fails too} -body {
    reference::vgs tt 1e-8 -0.05 0.9
} -returnCodes error -result {Vsb -0.05 V is outside the tables (0 to 0.2 V)}

# Linear in Vds between the tables at 0.2 and 0.9 V, held at the nearer table
# outside them
test reference-core-9 {Vgs between and beyond the drain voltages of the tables} -body {
    set perUm [expr {0.5e-6 / 32}]
    set short [dict get [gmid::point nfet 2 tt id_per_um $perUm 0 0.2] vgs]
    set long [dict get [gmid::point nfet 2 tt id_per_um $perUm] vgs]
    concat [miss "Vds 0.9 V" [reference::vgs tt $perUm 0 0.9] $long 1e-9] \
        [miss "Vds 0.55 V" [reference::vgs tt $perUm 0 0.55] [expr {($short + $long) / 2}] 1e-9] \
        [miss "Vds 0.1 V" [reference::vgs tt $perUm 0 0.1] $short 1e-9] \
        [miss "Vds 1.2 V" [reference::vgs tt $perUm 0 1.2] $long 1e-9]
} -result {}

# M1's drain sits at its own Vgs, so the answer must read itself back at
# that drain voltage, and lies above the Vgs at 0.9 V by the drain's shift.
test reference-core-11 {the diode's Vgs is read at its own drain voltage} -body {
    set perUm [expr {0.5e-6 / 32}]
    set diode [reference::diode_vgs tt $perUm]
    list [expr {abs([reference::vgs tt $perUm 0 $diode] - $diode) < 0.2e-3}] \
        [expr {$diode > [reference::vgs tt $perUm 0 0.9] + 1e-3}]
} -result {1 1}

# An aimed leg four times off puts the operating point outside the first
# bracket, so the search must fall back to the whole range of the tables.
test reference-core-10 {the operating point outside the bracket of the aimed current} -body {
    concat [miss high [reference::current [dict replace $product leg 2e-6] $typical] 0.5e-6 0.01] \
        [miss low [reference::current [dict replace $product leg 0.1e-6] $typical] 0.5e-6 0.01]
} -result {}

# Offsets: nfet 5.038 and pfet 9.499 mV um for a pair, M1 64 um2 and M2 256
# um2, legs 64 um2 each. The drop on Rref is 0.5 uA times Rref.
test reference-sigma-1 {the leg current's sigma by hand} -body {
    set nfet [expr {5.038e-3 / sqrt(2) * sqrt(1.0 / 64 + 1.0 / 256)}]
    set pfet [expr {9.499e-3 / sqrt(2) * sqrt(2.0 / 64)}]
    set gmId [dict get [gmid::point pfet 2 tt id_per_um [expr {62.5e-9 / 4}]] gm_id]
    set drop [expr {0.5e-6 * [dict get $product resistor ohm]}]
    miss sigma [dict get $product sigma] [expr {hypot($nfet / $drop, $pfet * $gmId / log(4))}] 1e-6
} -result {}

# SIZING
test reference-size-1 {the product takes K = 4, the smaller area} -body {
    list [dict get $product ratio] [expr {[dict get $product area] < 2000}] [dict get $product decoupling]
} -result {4 1 {tail 2 sink 10}}

test reference-size-2 {the ratios in either order give the same reference} -body {
    set saved $reference::ratios
    try {
        set reference::ratios {8 4}
        set turned [reference::size 62.5e-9 1e-6 $impedances 318.3e3]
    } finally {
        set reference::ratios $saved
    }
    expr {$turned eq $product}
} -result 1

# K = 4 reads 1.82 % and K = 8 1.21 %, so a rule of 1.6 % takes K = 8.
test reference-size-3 {a tighter sigma rule takes the wider M2} -body {
    set saved $reference::rules
    try {
        dict set reference::rules sigma 0.016
        set tight [reference::size 62.5e-9 1e-6 $impedances 318.3e3]
    } finally {
        set reference::rules $saved
    }
    concat [dict get $tight ratio] [miss sigma [dict get $tight sigma] 0.0121 0.01]
} -result 8

test reference-size-4 {no ratio within the sigma rule takes the least sigma and names the rule} -body {
    set saved $reference::rules
    try {
        dict set reference::rules sigma 0.001
        set loose [reference::size 62.5e-9 1e-6 $impedances 318.3e3]
        set misses [reference::misses $loose {} {}]
    } finally {
        set reference::rules $saved
    }
    list [dict get $loose ratio] [dict keys $misses] [expr {[dict get $misses sigma] > 0.001}]
} -result {8 sigma 1}

test reference-size-6 {no Rref within the counts of R units fails} -body {
    set saved $reference::resistorUnits
    try {
        set reference::resistorUnits {1 5}
        reference::size 62.5e-9 1e-6 $impedances 318.3e3
    } finally {
        set reference::resistorUnits $saved
    }
} -returnCodes error -match glob -result {no ratio of 4 8 gives Rref within 1 5 R units*}

# Rref's units and segment at w 5.73 um, and M1 and M2 at 8 um2 a unit
test reference-size-5 {the product's area by hand} -body {
    set resistor [dict get $product resistor]
    set hand [expr {(14.095 * [dict get $resistor units] + [dict get $resistor trim]) * 5.73 + 8.0 * 8 * (1 + 4)}]
    miss area [dict get $product area] $hand 1e-9
} -result {}

# 1 / (2 pi 318.3 kHz 105 kOhm 0.5 pF) is 9.5 units. A line that needs a
# little over three units takes four, and one a little under takes three.
test reference-decoupling-1 {C units put each line's pole at fo} -body {
    set unit [passives::unit_capacitance]
    set exact [expr {1.0 / (2 * acos(-1) * 318.3e3 * 3.0 * $unit)}]
    list [reference::decoupling 105e3 318.3e3] [reference::decoupling 1e9 318.3e3] \
        [reference::decoupling 1e3 318.3e3] [reference::decoupling [expr {$exact * 0.999}] 318.3e3] \
        [reference::decoupling [expr {$exact * 1.001}] 318.3e3]
} -result {10 1 12 4 3}

test reference-decoupling-2 {a line that needs three units to within rounding takes three} -body {
    set unit [passives::unit_capacitance]
    set exact [expr {1.0 / (2 * acos(-1) * 318.3e3 * 3.0 * $unit)}]
    reference::decoupling [expr {$exact / (1 + 1e-12)}] 318.3e3
} -result 3

# START-UP LEG
test reference-startup-1 {the pull-up's bound at tt lies at the table's lowest current} -body {
    set bound [reference::startup_bound $product $typical [reference::current $product $typical]]
    set lowest [lindex [dict get [gmid::range pfet 2 tt] id_per_um] 0]
    list [expr {[dict get $bound vsg] < 0.5}] [format %.4g [expr {[dict get $bound bound] / ($lowest * 4)}]] \
        [expr {abs([dict get $bound pull_down] / 62.5e-9 - 1) < 0.02}]
} -result {1 1 1}

test reference-startup-2 {at ff and 125 C the bound rises and stays under 50 nA} -body {
    set hot {name ff_hot process ff temp 125}
    set bound [reference::startup_bound $product $hot [reference::current $product $hot]]
    list [expr {[dict get $bound bound] > 1e-9}] [expr {[dict get $bound bound] < 50e-9}]
} -result {1 1}

# RULES
# Figures are fed straight in, each just inside and just outside its rule.
proc startup_figure {bound pullDown} {
    return [dict create startup [dict create bound $bound pull_down $pullDown]]
}

test reference-misses-1 {each rule just inside and just outside} -body {
    set design [dict replace $product sigma 0.0199]
    set spread [expr {1 + 3 * 0.0199}]
    set inside [reference::misses $design [dict create tt [startup_figure 49.9e-9 [expr {4.01 * 49.9e-9}]]] \
        [dict create tt [expr {39.99e-6 / $spread}]]]
    set outside [reference::misses [dict replace $design sigma 0.0201] \
        [dict create tt [startup_figure 50.1e-9 [expr {3.99 * 50.1e-9}]]] \
        [dict create tt [expr {40.01e-6 / (1 + 3 * 0.0201)}]]]
    list [dict keys $inside] [dict keys $outside]
} -result {{} {sigma startup pull_down current}}

test reference-misses-2 {the worst corner is found in either order} -body {
    set figures [dict create a [startup_figure 10e-9 100e-9] b [startup_figure 60e-9 600e-9]]
    set turned [dict create b [startup_figure 60e-9 600e-9] a [startup_figure 10e-9 100e-9]]
    set block [dict create a 10e-6 b 39.9e-6]
    set design [dict replace $product sigma 0.0]
    list [format %.3g [dict get [reference::misses $design $figures $block] startup]] \
        [format %.3g [dict get [reference::misses $design $turned [dict create b 39.9e-6 a 10e-6]] startup]] \
        [dict keys [reference::misses $design [dict create a [startup_figure 10e-9 100e-9] b [startup_figure 20e-9 60e-9]] $block]]
} -result {6e-08 6e-08 pull_down}

# At 1 % sigma the 39.9 uA corner reads 41.1 uA and the 10 uA corner 10.3 uA
test reference-misses-3 {the block's worst corner misses in either order} -body {
    set design [dict replace $product sigma 0.01]
    set figures [dict create a [startup_figure 10e-9 100e-9] b [startup_figure 10e-9 100e-9]]
    list [dict keys [reference::misses $design $figures [dict create a 10e-6 b 39.9e-6]]] \
        [dict keys [reference::misses $design $figures [dict create b 39.9e-6 a 10e-6]]]
} -result {current current}

# The draw from vdd is the two legs and the lines, 1 + 16 units of the
# mirror's 8 per leg: 0.5 uA times 2 + 17 / 8.
test reference-judge-1 {the reference's draw at tt by hand, and the flat body at tt alike} -body {
    set figures [reference::judge $product [dict create tt $typical]]
    concat [miss draw [dict get $figures tt rt draw] [expr {0.5e-6 * (2 + 17.0 / 8)}] 0.01] \
        [miss flat [dict get $figures tt flat leg] [dict get $figures tt rt leg] 1e-9]
} -result {}

# At tt and 125 C the leg reads 0.843 uA with R(T) and 0.658 uA flat.
test reference-judge-2 {the flat leg and both ratios at tt and 125 C} -body {
    set corner {name tt_hot process tt temp 125}
    set figures [dict get [reference::judge $product [dict create tt_hot $corner]] tt_hot]
    set flat [reference::current $product $corner 1]
    concat [miss flat [dict get $figures flat leg] $flat 1e-9] \
        [miss "flat ratio" [dict get $figures flat ratio] [expr {$flat / 0.5e-6}] 1e-9] \
        [miss "R(T) ratio" [dict get $figures rt ratio] [expr {[dict get $figures rt leg] / 0.5e-6}] 1e-9]
} -result {}

# NETLIST
set netlist [reference::netlist $product]

test reference-netlist-1 {the ports, one instance per unit and no ideal element} -body {
    set counts {}
    foreach role {core_m1 core_m2 core_m3 core_m4 startup_pullup startup_pulldown startup_inject line_tail line_sink rref decouple_tail decouple_sink} {
        lappend counts [llength [regexp -all -line -inline "^X${role}_\\d+ " $netlist]]
    }
    list [lindex [split $netlist \n] 0] $counts [regexp -line -nocase {^[vieghfbrl]} $netlist] [regexp {\mm=} $netlist]
} -result [list {.subckt bias_reference vdd vss bias_tail bias_sink} \
    [list 8 32 8 8 1 1 1 1 16 [dict get $product resistor units] 2 10] 0 0]

test reference-netlist-2 {Rref ends in its trim segment} -body {
    list [regexp -line "^Xrref_trim rref_trim vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=[dict get $product resistor trim]\$" $netlist] \
        [regexp -line "^Xrref_1 src rref_1 vss " $netlist]
} -result {1 1}

test reference-netlist-3 {the start-up leg conducts from pg into the pull-down and pulls pg down} -body {
    list [regexp -line {^Xstartup_pullup_1 start ng pg vdd sky130_fd_pr__pfet_01v8 } $netlist] \
        [regexp -line {^Xstartup_pulldown_1 start ng vss vss sky130_fd_pr__nfet_01v8 } $netlist] \
        [regexp -line {^Xstartup_inject_1 pg start vss vss sky130_fd_pr__nfet_01v8 } $netlist]
} -result {1 1 1}

test reference-netlist-4 {M2's bodies and every decoupling unit sit on vss} -body {
    list [regexp -all -line {^Xcore_m2_\d+ pg ng src vss } $netlist] \
        [regexp -all -line {^Xdecouple_(tail|sink)_\d+ bias_\1 vss sky130_fd_pr__cap_mim_m3_1 } $netlist]
} -result {32 12}

# BENCH READERS
# The product's start-up devices and the deck's nets that they are copied onto
set copied [list \
    "Xstartup_pulldown_1_copy pulldown_drain copy_ng 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=2" \
    "Xstartup_inject_1_copy inject_drain copy_start 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=2"]

proc copy_error {text} {
    catch {reference_bench::copy_lines $text} message
    return $message
}

test reference-bench-1 {the product's pull-down and injector are copied onto the deck's nets} -body {
    reference_bench::copy_lines $netlist
} -result $copied

test reference-bench-2 {every unit of a device is copied} -body {
    set twice [string map [list "Xstartup_inject_1 pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" \
        "Xstartup_inject_1 pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2\nXstartup_inject_2 pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2"] $netlist]
    lindex [reference_bench::copy_lines $twice] end
} -result {Xstartup_inject_2_copy inject_drain copy_start 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=2}

test reference-bench-3 {a reference without the pull-down or without the injector fails} -body {
    list [copy_error [regsub -line {^Xstartup_pulldown_1 .*$} $netlist {}]] \
        [copy_error [regsub -line {^Xstartup_inject_1 .*$} $netlist {}]]
} -result {{no startup_pulldown in the reference} {no startup_inject in the reference}}

test reference-bench-4 {a w or l that is garbled, missing or given twice fails} -body {
    list [copy_error [string map {"start ng vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" "start ng vss vss sky130_fd_pr__nfet_01v8 w=4.0u l=2"} $netlist]] \
        [copy_error [string map {"pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" "pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 nf=1"} $netlist]] \
        [copy_error [string map {"pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" "pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 L=1"} $netlist]]
} -result [list \
    {the start-up device's w is no length: Xstartup_pulldown_1 start ng vss vss sky130_fd_pr__nfet_01v8 w=4.0u l=2} \
    {the start-up device has 0 values of l: Xstartup_inject_1 pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 nf=1} \
    {the start-up device has 2 values of l: Xstartup_inject_1 pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 L=1}]

test reference-bench-5 {a device on a net that the deck does not copy fails} -body {
    copy_error [string map {"Xstartup_pulldown_1 start ng vss vss" "Xstartup_pulldown_1 start ng vdd vss"} $netlist]
} -result {the start-up device is on vdd, which the deck does not copy: Xstartup_pulldown_1 start ng vdd vss sky130_fd_pr__nfet_01v8 w=4.0 l=2}

test reference-bench-6 {a short line and a continued line fail} -body {
    list [copy_error [string map {"pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" "pg start vss vss w=4.0 l=2"} $netlist]] \
        [copy_error [string map {"pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2" "pg start vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2\n+ m=2"} $netlist]]
} -result {{unparsed start-up device: Xstartup_inject_1 pg start vss vss w=4.0 l=2} {a continuation of a start-up device is not read: + m=2}}

test reference-bench-7 {every copied net must stand in the netlist's reference} -body {
    set missing {}
    foreach net {ng pg start} {
        catch {reference_bench::check_labels [regsub -all "\\m$net\\M" $netlist renamed]} message
        lappend missing $message
    }
    catch {reference_bench::check_labels [string map {".subckt bias_reference" ".subckt other"} $netlist]} message
    list [reference_bench::check_labels $netlist] {*}$missing $message
} -result {{} {the netlist's bias_reference holds no net ng} {the netlist's bias_reference holds no net pg} {the netlist's bias_reference holds no net start} {no subcircuit bias_reference in the netlist}}

set printed "idd_ua = 1.773941e+01\niref_ua = 2.030711e+00\nidvcc_ua = 1.570870e+01\nitail_na = 6.178361e+01\nisink_na = 9.842482e+02\nipulldown_na = 1.810027e-03\niinject_na = 1.131401e-03\nistart_na = 2.941428e-03"

test reference-bench-8 {the figures are read from the deck's output} -body {
    dict get [reference_bench::figures $printed] istart_na
} -result 2.941428e-03

test reference-bench-9 {a missing or garbled figure fails} -body {
    set results {}
    foreach text [list [regsub -line {^iinject_na = .*$} $printed {}] [string map {2.941428e-03 nan} $printed] \
            [string map {1.570870e+01 1.57087uA} $printed]] {
        catch {reference_bench::figures $text} message
        lappend results $message
    }
    set results
} -result {{no iinject_na in the ngspice output} {istart_na is not a number: nan} {idvcc_ua is not a number: 1.57087uA}}

test reference-bench-10 {the bench fails without its header} -body {
    set folder [scratch]
    try {
        bench_script reference -u SIGNOFF_HEADER SIGNOFF_CORNER=tt SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[file join $folder cells.spice]
    } finally {
        file delete -force $folder
    }
} -result {1 {reference: SIGNOFF_HEADER is not set}}

test reference-bench-11 {the bench fails without the sizer's reference} -body {
    set folder [scratch]
    set saved $reference_bench::schematic
    try {
        write_text [file join $folder cells.spice] $netlist
        set reference_bench::schematic [file join $folder bias_reference.spice]
        reference_bench::run tt $folder [file join $folder header.spice] [file join $folder cells.spice]
    } finally {
        set reference_bench::schematic $saved
        file delete -force $folder
    }
} -returnCodes error -match glob -result {no reference at *bias_reference.spice, run make netlist}

# SECOND SIMULATION
# The product is sized once. The reference alone (its lines into one diode
# unit each) runs through the R(T) rewrite at tt -40, 27 and 125 C, at ll
# 125 C and at ff 125 C, and the whole type (e) block at ll 125 C and tt 27 C.
set work [scratch]
set folder [file join $work product]
set setupError {}
set simulated 0

proc second_simulation {} {
    global root folder design logs setupError corners benchFigures
    set corners {
        tt_cold {name tt_cold process tt temp -40} tt {name tt process tt temp 27}
        tt_hot {name tt_hot process tt temp 125} ll_hot {name ll_hot process ll temp 125}
        ff_hot {name ff_hot process ff temp 125}
    }
    set sized [catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $folder 2>@1} output options]
    if {$sized && [lindex [dict get $options -errorcode] 2] != 2} {
        set setupError "the sizer failed: $output"
        return
    }
    if {[catch {
        set design [read_text [file join $folder design.tcl]]
        set library [ngspice::library]
        set texts {}
        foreach cell {dvcc bias_reference biquad_passives} {
            dict set texts $cell [read_text [file join $folder $cell.spice]]
        }
        set coreUnits [dict get $design reference design core_units]
        set jobs {}
        set names {}
        dict for {name corner} $corners {
            set section [dict get $corner process]
            set temperature [dict get $corner temp]
            set spice [file join $folder reference_$name.spice]
            write_text $spice [rt::apply [dict get $texts bias_reference] $section $temperature $library 2]
            write_text [file join $folder reference_$name.sp] [join [list \
                "reference alone through the R(T) rewrite at $name" ".include $spice" "Vdd vdd 0 1.8" \
                "Xref vdd 0 tail sink bias_reference" \
                "Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2" \
                "Xsink sink sink 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2" \
                ".control" "op" \
                "let leg = @m.xref.xcore_m1_1.msky130_fd_pr__nfet_01v8\[id\] * $coreUnits" \
                "let start = @m.xref.xstartup_pulldown_1.msky130_fd_pr__nfet_01v8\[id\] + @m.xref.xstartup_inject_1.msky130_fd_pr__nfet_01v8\[id\]" \
                {echo "leg = $&leg"} {echo "start = $&start"} ".endc" ".end"] \n]
            lappend jobs [list [file join $folder reference_$name.sp] [file join $folder run_reference_$name] \
                [ngspice::kit_lines $section $temperature]]
            lappend names reference_$name
        }
        foreach name {ll_hot tt} {
            set corner [dict get $corners $name]
            set section [dict get $corner process]
            set temperature [dict get $corner temp]
            set spice [file join $folder block_$name.spice]
            write_text $spice [rt::apply [join [dict values $texts] \n] $section $temperature $library 2]
            write_text [file join $folder block_$name.sp] [join [list \
                "type (e) block through the R(T) rewrite at $name" ".include $spice" \
                "Vdd vdd 0 1.8" "Vcm vcm 0 0.9" \
                "Xdvcc n2 n1 n3 n2 n1 vcm vdd 0 bias_tail bias_sink dvcc" \
                "Xref vdd 0 bias_tail bias_sink bias_reference" \
                "Xpassives vcm vcm vcm vcm n1 n2 n3 0 biquad_passives" \
                "Cload1 n1 0 50f" "Cload2 n2 0 50f" "Cload3 n3 0 50f" \
                ".control" "op" "let idd = -i(vdd)" {echo "idd = $&idd"} \
                "let tail = @m.xdvcc.xtail_y_1.msky130_fd_pr__nfet_01v8\[id\] * [dict get $design dvcc sizing tail_units]" \
                {echo "tail = $&tail"} {echo "n1 = $&v(n1)"} ".endc" ".end"] \n]
            lappend jobs [list [file join $folder block_$name.sp] [file join $folder run_block_$name] \
                [ngspice::kit_lines $section $temperature]]
            lappend names block_$name
        }

        # The block as the reference bench wires it at tt, flat body, read
        # through the device probes that the bench read before its copies
        set cells [file join $folder cells.spice]
        write_text $cells [join [dict values $texts] \n]
        write_text [file join $folder probes_tt.sp] [join [list \
            "start-up leg through its device probes at tt" ".include $cells" \
            "Vdd vdd 0 1.8" "Vcm vcm 0 0.9" "Vref vdd ref_vdd 0" \
            "Xdvcc n2 n1 n3 n2 n1 vcm vdd 0 bias_tail bias_sink dvcc" \
            "Xref ref_vdd 0 bias_tail bias_sink bias_reference" \
            "Xpassives vcm vcm vcm vcm n1 n2 n3 0 biquad_passives" \
            "Cload1 n1 0 50f" "Cload2 n2 0 50f" "Cload3 n3 0 50f" \
            ".control" "op" \
            "let pulldown = @m.xref.xstartup_pulldown_1.msky130_fd_pr__nfet_01v8\[id\]" \
            "let inject = @m.xref.xstartup_inject_1.msky130_fd_pr__nfet_01v8\[id\]" \
            "let pg = v(xref.pg)" "let draw = i(vref)" \
            {echo "pulldown = $&pulldown"} {echo "inject = $&inject"} {echo "pg = $&pg"} {echo "draw = $&draw"} \
            ".endc" ".end"] \n]
        lappend jobs [list [file join $folder probes_tt.sp] [file join $folder run_probes_tt] [ngspice::kit_lines tt 27]]
        lappend names probes_tt

        set logs {}
        foreach name $names log [ngspice::batch $jobs 2] {
            dict set logs $name $log
        }

        set header [file join $folder header_tt.spice]
        write_text $header [join [concat [ngspice::kit_lines tt 27] {{.param vdd=1.8}}] \n]
        set saved $reference_bench::schematic
        try {
            set reference_bench::schematic [file join $folder bias_reference.spice]
            set benchFigures [reference_bench::run tt [file join $folder bench_tt] $header $cells]
        } finally {
            set reference_bench::schematic $saved
        }
    } message]} {
        set setupError $message
    }
}

proc setup_ok {} {
    global simulated setupError
    if {!$simulated} {
        set simulated 1
        second_simulation
    }
    if {$setupError ne ""} {
        error "second simulation: $setupError"
    }
}

proc figure {run name} {
    global logs
    setup_ok
    set log [dict get $logs $run]
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no $name in the output of run $run"
    }
    return $value
}

# n UT ln 4 / R(T) with n = 1.3 and R(T) of the card, each of Rref's units and
# its segment. A factor of 2 or a tempco of the wrong sign misses by far more
# than 15 %.
test reference-rt-1 {the leg current through the rewrite against n UT ln K / R(T) by hand} -body {
    setup_ok
    set misses {}
    dict for {name corner} $corners {
        set ohms [reference::resistance [dict get $design reference design] [dict get $corner process] [dict get $corner temp] 0]
        set thermal [expr {$boltzmann * ([dict get $corner temp] + 273.15) / $charge}]
        lappend misses {*}[miss "leg at $name" [figure reference_$name leg] [expr {1.3 * $thermal * log(4) / $ohms}] 0.15]
    }
    return $misses
} -result {}

test reference-rt-2 {the leg current through the rewrite against the sizer's prediction} -body {
    setup_ok
    set misses {}
    dict for {name corner} $corners {
        lappend misses {*}[miss "leg at $name" [figure reference_$name leg] [dict get $design reference figures $name rt leg] 0.05]
    }
    return $misses
} -result {}

test reference-rt-3 {the leg current rises from -40 C to 125 C by the ratio of T over R(T)} -body {
    set ratio [expr {[figure reference_tt_hot leg] / [figure reference_tt_cold leg]}]
    miss "hot over cold" $ratio [expr {(398.15 / 0.784) / (233.15 / 1.178)}] 0.08
} -result {}

# ff and 125 C is the corner where the pull-up's bound is among the highest.
# The bound leaves out the body effect, so the start-up leg must read under it.
test reference-startup-3 {the start-up leg once running reads under the sizer's bound and 50 nA} -body {
    set bound [dict get $design reference figures ff_hot startup bound]
    set start [figure reference_ff_hot start]
    list [expr {$start < $bound}] [expr {$start < 50e-9}] [expr {$start > -1e-12}]
} -result {1 1 1}

# The hot current is the one the specification's 40 uA limit binds hardest,
# so the block runs with its reference at ll and 125 C (R(T) applied).
test reference-block-1 {the block's current at ll 125 C against the sizer's prediction} -body {
    miss current [figure block_ll_hot idd] [dict get $design reference block ll_hot rt] 0.10
} -result {}

test reference-block-2 {the block's current at ll 125 C is within the specification's 40 uA} -body {
    set current [figure block_ll_hot idd]
    expr {$current <= 40e-6 ? "" : [format "%.2f uA" [expr {1e6 * $current}]]}
} -result {}

test reference-block-3 {the block's current and a tail at tt 27 C against the sizer} -body {
    concat [miss current [figure block_tt idd] [dict get $design reference block tt rt] 0.05] \
        [miss tail [figure block_tt tail] [dict get $design dvcc sizing tail_current] 0.08] \
        [miss n1 [figure block_tt n1] 0.9 0.01]
} -result {}

# REFERENCE BENCH AGAINST ITS PROBES
# Once running at tt the leg sits at ngspice's floor. The pull-down carries
# gmin of the pull-up's drain junction, 1e-12 S across 1.8 V, and its copy sits
# at the same start voltage. The injector's copy is read at its drain, which
# adds the junction's gmin across v(pg) that its [id] leaves out. A copy on the
# wrong net or a factor of 2 misses by far more than 5 %.
set gmin 1e-12

proc bench_figure {name} {
    global benchFigures
    setup_ok
    return [dict get $benchFigures $name]
}

test reference-bench-12 {at tt the copies read the start-up devices, the injector with its junction's gmin} -body {
    set pulldown [figure probes_tt pulldown]
    set inject [expr {[figure probes_tt inject] + $gmin * [figure probes_tt pg]}]
    puts [format "start-up leg at tt: copies %.4g + %.4g pA, probes %.4g + %.4g pA, gmin across v(pg) %.4g pA" \
        [expr {1e3 * [bench_figure ipulldown_na]}] [expr {1e3 * [bench_figure iinject_na]}] \
        [expr {1e12 * $pulldown}] [expr {1e12 * [figure probes_tt inject]}] [expr {1e12 * $gmin * [figure probes_tt pg]}]]
    concat [miss pull-down [bench_figure ipulldown_na] [expr {1e9 * $pulldown}] 0.05] \
        [miss injector [bench_figure iinject_na] [expr {1e9 * $inject}] 0.05] \
        [miss leg [bench_figure istart_na] [expr {1e9 * ($pulldown + $inject)}] 0.05]
} -result {}

# Vref and Vdvcc carry every current from vdd, and the DVCC's two tails and
# three output stages are 16 uA at tt
test reference-bench-13 {at tt the block's draw is the reference's and the DVCC's, each near its figure} -body {
    concat [miss split [bench_figure idd_ua] [expr {[bench_figure iref_ua] + [bench_figure idvcc_ua]}] 1e-6] \
        [miss reference [bench_figure iref_ua] [expr {1e6 * [figure probes_tt draw]}] 1e-6] \
        [miss dvcc [bench_figure idvcc_ua] [expr {1e6 * [dict get $design dvcc typical dvcc_current]}] 0.05]
} -result {}

# The sizer's own files at the product point
test reference-product-1 {the product meets every rule of the reference and writes its subcircuits} -body {
    setup_ok
    set passives [read_text [file join $folder biquad_passives.spice]]
    list [dict get $design reference misses] \
        [string match "* generated by tclsh *" [lindex [split [read_text [file join $folder bias_reference.spice]] \n] 0]] \
        [lindex [split $passives \n] 1] \
        [llength [regexp -all -line -inline {^XR1_\d+ } $passives]] [llength [regexp -all -line -inline {^XC2_\d+ } $passives]] \
        [regexp -line -nocase {^[vieghfbrl]} $passives]
} -result [list {} 1 {.subckt biquad_passives vin1 vin2 vin3 vin4 n1 n2 n3 vss} 10 20 0]

cleanupTests
file delete -force $work
