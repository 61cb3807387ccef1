package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decks [file join $root benches model]
    variable band 5e-3
    variable tone 4e6
    variable available [expr {sqrt(8.0 * 50 * 1e-7) / 2.0}]
    variable two_tone [expr {sqrt(8.0 * 50 * 1e-6) / 2.0}]
    variable receive_deck [file join $root benches receive.sp]

    variable baseband_names {transimpedance pole offset_i offset_q common_mode clamp_level settle_time settle_excursion settle_band}
    variable rf_names {lna_gm lna_cubic mixer_factor tia_cubic}
}

# SIMULATION

# Copies a deck into the run folder behind the corner's header and netlist,
# with any parameters that the deck takes from elsewhere. The deck's own
# copies of the cells that the netlist defines are dropped, as signoff drops
# them from a plain deck, so the netlist's extracted core stands in for them.
proc model::compose {deck {parameters {}} {subfolder ""}} {
    set folder [file join [measure::environment SIGNOFF_DIR] $subfolder]
    file mkdir $folder
    set netlist [measure::environment SIGNOFF_NETLIST]
    set cells [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} \
        [measure::read_text $netlist netlist]] {string tolower $name}]
    set lines [split [measure::read_text $deck deck] \n]
    set composed [list [lindex $lines 0] \
        ".include \"[measure::environment SIGNOFF_HEADER]\"" \
        ".include \"$netlist\""]
    dict for {parameter value} $parameters {
        lappend composed ".param $parameter=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[string tolower [file rootname [file tail $path]]] in $cells} {
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set line ".include [file normalize [file join [file dirname $deck] $path]]"
            }
        }
        lappend composed $line
    }
    set path [file join $folder [file tail $deck]]
    set stream [open $path w]
    puts $stream [join $composed \n]
    close $stream
    return $path
}

# Runs one deck, a block deck of the model by its name unless a path is
# given, and fails on any error that ngspice reports.
proc model::simulate {name {parameters {}} {subfolder ""} {deck ""}} {
    variable decks
    if {$deck eq ""} {
        set deck [file join $decks $name.sp]
    }
    set deck [compose $deck $parameters $subfolder]
    set folder [file dirname $deck]
    set log [file join $folder $name.log]
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here
    set text [measure::read_text $log log]
    set errors [regexp -all -inline -line {^.*(?:\mError\M|\mERROR\M|\mFatal\M|error:|aborted|[Tt]imestep too small|no such command|Unable to open|failed!|is not a valid|[Uu]ndefined parameter).*$} $text]
    if {$failed || [llength $errors] > 0} {
        error "ngspice failed on $name.sp: [join [lrange $errors 0 2] {; }] (see $log)"
    }
    puts [format "%s_seconds = %.1f" [join [concat $name $subfolder] _] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $folder
}

proc model::table {folder file} {
    measure::read_table [file join $folder $file]
}

# A count parameter of the sequencer, so that the block runs release the
# clamp when the logic does.
proc model::sequencer_count {name {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root rtl sequencer.sv]
    }
    set text [measure::read_text $path "sequencer RTL"]
    set pattern [format {^\s*parameter\s+int\s+%s\s*=\s*(\d+)\s*,?\s*$} $name]
    if {![regexp -line $pattern $text -> count]} {
        error "$path sets no whole count $name"
    }
    return $count
}

# BASEBAND BLOCK RUNS

# Third-order coefficient of the TIA's differential output at the tone, from
# the two compression runs of a tia deck.
proc model::tia_cubic {folder} {
    variable tone
    set outputs {}
    foreach amplitude {20 100} {
        set table [table $folder tia_${amplitude}u.dat]
        lassign [measure::window [measure::column $table time] [measure::column $table vi] 150e-9 400e-9] times trace
        lappend outputs [expr {2e-6 * $amplitude}] [lindex [measure::tone $times $trace $tone] 0]
    }
    set fit [measure::cubic {*}$outputs]
    return [dict create cubic [expr {[dict get $fit coefficient] / [dict get $fit gain] ** 2}] gain [dict get $fit gain]]
}

proc model::baseband {} {
    variable band
    variable tone
    set folder [simulate tia [dict create shunt 0]]
    set values [measure::read_values [file join $folder tia.txt]]
    set low [list [measure::value $values re_low] [measure::value $values im_low]]
    set high [list [measure::value $values re_tone] [measure::value $values im_tone]]
    set magnitude [expr {hypot([lindex $low 0], [lindex $low 1])}]
    set transimpedance [expr {[lindex $low 0] < 0 ? -$magnitude : $magnitude}]

    # Compression with every switch off, printed beside the one with the
    # mixer's shunt
    set compression [tia_cubic $folder]

    # Release of the clamp, from the deepest power-down state through the
    # precharge. The clamped level is the one that the outputs reach just
    # before release.
    set folder [simulate settle [dict create clamp_count [sequencer_count CLAMP_COUNT]]]
    set table [table $folder settle.dat]
    set times [measure::column $table time]
    set vdd [measure::environment SIGNOFF_VDD]
    set fall [measure::crossing $times [measure::column $table clamp_v] [expr {$vdd / 2.0}] fall]
    set traces [lmap name {out_ip out_in out_qp out_qn} {measure::column $table $name}]
    set clamped {}
    foreach trace $traces {
        lassign [measure::window $times $trace [expr {$fall - 10e-9}] $fall] part_times part_values
        lappend clamped [measure::mean $part_times $part_values]
    }
    set after {}
    foreach trace $traces {
        lassign [measure::window $times $trace $fall [lindex $times end]] after_times part_values
        lappend after $part_values
    }
    lassign [measure::settled $after_times $after $band [expr {[lindex $times end] - 200e-9}]] settled finals

    return [dict create \
        transimpedance $transimpedance \
        pole [measure::pole $low $high $tone] \
        offset_i [measure::value $values offset_i] \
        offset_q [measure::value $values offset_q] \
        common_mode [measure::value $values common_mode] \
        clamp_level [expr {[tcl::mathop::+ {*}$clamped] / 4.0}] \
        tia_cubic_open [dict get $compression cubic] \
        settle_time [expr {$settled - $fall}] \
        settle_excursion [measure::excursion $after_times $after $finals $fall] \
        settle_band $band \
        tia_tone_gain [dict get $compression gain] \
        input_re [measure::value $values re_input] \
        input_im [measure::value $values im_input]]
}

# RF BLOCK RUNS

# The mixer factor is the baseband current that the running mixer delivers
# into held nodes per RF current, less the part that its shunt takes back
# once the TIA's input impedance replaces the held nodes. The first harmonic
# of the switch shares from the gate waveforms is printed beside it. It leaves
# out the RF current lost to the RF node's own capacitance, which grows as
# Ron rises at the slow corners.
proc model::rf {baseband} {
    variable available

    # Compression at -30 and -15 dBm available, one switch held on
    set folder [simulate lna]
    set points {}
    foreach {level amplitude} {small 0.01 large 0.05623} {
        set table [table $folder lna_$level.dat]
        lassign [measure::window [measure::column $table time] [measure::column $table current] 2.5e-9 4e-9] times trace
        lappend points $amplitude [lindex [measure::tone $times $trace 5.254e9] 0]
    }
    set fit [measure::cubic {*}$points]

    # Running mixer with its nodes held, over the last four LO periods
    set folder [simulate mixer]
    set values [measure::read_values [file join $folder mixer.txt]]
    set runs [dict create]
    foreach {case name} {1 tone 2 still 3 moved_i 4 moved_q} {
        set table [table $folder mixer_$case.dat]
        set times [measure::column $table time]
        set from [expr {[lindex $times end] - 4 / 5.25e9}]
        set currents [dict create]
        foreach node {jip jin jqp jqn} {
            lassign [measure::window $times [measure::column $table $node] $from [lindex $times end]] part_times part_values
            dict set currents $node [measure::mean $part_times $part_values]
        }
        dict set runs $name [dict create table $table currents $currents]
    }

    # LNA current, less the LO feedthrough of the run without the tone
    set tone [dict get $runs tone table]
    set still [dict get $runs still table]
    set current [measure::tone_difference [measure::column $tone time] [measure::column $tone current] \
        [measure::column $still time] [measure::column $still current] 5.254e9]

    set held [measure::held_current [dict get $runs tone currents] [dict get $runs still currents]]

    set gates [dict create]
    foreach phase {0 90 180 270} {
        dict set gates $phase [measure::column $still g$phase]
    }
    set threshold [measure::mean [measure::column $still time] [measure::column $still threshold]]
    set factors [measure::mixer_factor [measure::column $still time] $gates $threshold 5.25e9 4]

    set rf_path [expr {([measure::value $values held_i_3] - [measure::value $values held_i_2]) / (2.0 * [measure::value $values step])}]
    set shunt [measure::shunt [dict get $runs still currents] [dict get $runs moved_i currents] [dict get $runs moved_q currents] \
        [measure::value $values step] $rf_path]
    set share [measure::shunt_factor [list [dict get $baseband input_re] [dict get $baseband input_im]] \
        [dict get $shunt y_ii] [dict get $shunt y_iq]]

    return [dict merge [dict create \
        lna_gm [expr {$current / $available}] \
        lna_cubic [dict get $fit coefficient] \
        mixer_factor [expr {$held / $current * $share}] \
        lna_static_gm [dict get $fit gain] \
        held_factor [expr {$held / $current}] \
        gate_factor_i [dict get $factors factor_i] \
        gate_factor_q [dict get $factors factor_q] \
        shunt_share $share \
        switch_threshold $threshold] $shunt]
}

# PARAMETER FILES AND THE MODEL

proc model::write_parameters {path parameters names} {
    set stream [open $path w]
    foreach name $names {
        puts $stream [format "%s %.9g" $name [dict get $parameters $name]]
    }
    close $stream
    return $path
}

proc model::compile {} {
    variable root
    set folder [measure::environment SIGNOFF_DIR]
    set program [file join $folder model.vvp]
    exec iverilog -g2012 -o $program \
        [file join $root rtl sequencer.sv] [file join $root model subvane_rx.sv] [file join $root benches model model_tb.sv] 2>@1
    return $program
}

# Runs the model through its wake-up and records 'span' ns from 'from' ns after EN rises.
# Returns the table with the differential outputs vi and vq added.
proc model::run {program files tones from span name} {
    set folder [file dirname $program]
    set output [file join $folder $name.dat]
    set arguments [list +out=$output +from=$from +span=$span]
    foreach {option path} $files {
        lappend arguments +$option=$path
    }
    set index 0
    foreach {frequency amplitude} $tones {
        lappend arguments +tone[incr index]=$frequency,$amplitude
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} message] || [regexp {FATAL|ERROR} $message]} {
        error "the model failed: $message"
    }
    set table [measure::read_table $output]
    dict set table vi [lmap p [measure::column $table out_ip] n [measure::column $table out_in] {expr {$p - $n}}]
    dict set table vq [lmap p [measure::column $table out_qp] n [measure::column $table out_qn] {expr {$p - $n}}]
    return $table
}

proc model::print_parameters {parameters names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
}

# TRANSISTORS AND MODEL

# The receive deck on transistors, read as its post would read it.
proc model::transistors {} {
    variable receive_deck
    set folder [simulate receive {} {} $receive_deck]
    set figures [measure::receive_post $folder]
    set log [file join $folder receive.log]
    foreach name {power_mw lo_mw lo_drive_mw gate_peak_v vt_switch_v} {
        dict set figures $name [measure::logged $log $name]
    }
    return $figures
}

# Model gain and IIP3 from the block runs at the corner, against the
# transistors' gain at 4 MHz.
proc model::compare {transistor_gain} {
    variable baseband_names
    variable rf_names
    variable tone
    variable available
    variable two_tone
    set folder [measure::environment SIGNOFF_DIR]
    set baseband [baseband]
    set rf [rf $baseband]

    # TIA compression with the running mixer's shunt across each input pair
    set shunt [measure::shunt_ohms [dict get $rf y_ii]]
    dict set rf shunt_ohms $shunt
    set shunted [simulate tia [dict create shunt $shunt] shunted]
    set built [measure::value [measure::read_values [file join $shunted shunt.txt]] shunt_ohms]
    if {abs($built / $shunt - 1.0) > 0.01} {
        error [format "the shunt stand-in is %.1f ohm, not the %.1f ohm that the mixer draws" $built $shunt]
    }
    dict set rf tia_cubic [dict get [tia_cubic $shunted] cubic]

    set files [list \
        baseband [write_parameters [file join $folder baseband.params] $baseband $baseband_names] \
        rf [write_parameters [file join $folder rf.params] $rf $rf_names]]
    set open_rf $rf
    dict set open_rf tia_cubic [dict get $baseband tia_cubic_open]
    set open_files [list baseband [dict get $files baseband] \
        rf [write_parameters [file join $folder rf_open.params] $open_rf $rf_names]]

    # Model, one tone and then two
    set program [compile]
    set single [measure::receive [run $program $files [list $tone $available] 1200 1000 single] $tone $available 0 {}]
    set iip3 {}
    foreach case [list $files $open_files] name {two_tones two_tones_open} {
        set table [run $program $case [list $tone $two_tone [expr {$tone + 500e3}] $two_tone] 1200 2000 $name]
        set times [measure::column $table time]
        lappend iip3 [tcl::mathfunc::min \
            [measure::iip3 $times [measure::column $table vi] $tone [expr {$tone + 500e3}] $two_tone] \
            [measure::iip3 $times [measure::column $table vq] $tone [expr {$tone + 500e3}] $two_tone]]
    }

    # Composed response for the datasheet
    set stream [open [file join $folder baseband.dat] w]
    puts $stream "frequency_hz gain_db"
    set dc [expr {[dict get $rf lna_gm] * [dict get $rf mixer_factor] * abs([dict get $baseband transimpedance])}]
    for {set step 0} {$step <= 30} {incr step} {
        set frequency [expr {1e5 * 10 ** ($step / 10.0)}]
        set gain [expr {$dc / hypot(1.0, $frequency / [dict get $baseband pole])}]
        puts $stream [format "%.6g %.6g" $frequency [expr {20.0 * log10($gain)}]]
    }
    close $stream

    print_parameters $baseband [concat $baseband_names tia_cubic_open tia_tone_gain input_re input_im]
    print_parameters $rf [concat $rf_names shunt_ohms lna_static_gm held_factor gate_factor_i gate_factor_q shunt_share y_ii y_qi y_iq y_qq switch_threshold]
    return [dict create \
        model_gain_db [dict get $single gain_db] \
        model_gain_error_db [measure::gain_error [dict get $single gain_db] $transistor_gain] \
        model_iip3_dbm [lindex $iip3 0] \
        model_iip3_open_dbm [lindex $iip3 1]]
}

# BENCHES

proc model::offset {} {
    variable baseband_names
    set folder [measure::environment SIGNOFF_DIR]
    set baseband [baseband]
    set path [write_parameters [file join $folder baseband.params] $baseband $baseband_names]
    set program [compile]
    set table [run $program [list baseband $path] {} 1200 200 offset]
    set offset [measure::mean [measure::column $table time] [measure::column $table vi]]
    print_parameters $baseband $baseband_names
    puts [format "offset_mv = %.6g" [expr {$offset * 1e3}]]
}

# One transistor run of the receive deck serves the receive rows and the
# model's comparison at the corner.
proc model::receive {} {
    set figures [transistors]
    measure::print $figures {gain_db gain_i_db gain_q_db quadrature_deg tau_i_ns tau_q_ns spread_i_db spread_q_db gate_on_ps
        power_mw lo_mw lo_drive_mw gate_peak_v vt_switch_v}
    measure::print [compare [dict get $figures gain_db]] {model_gain_db model_gain_error_db model_iip3_dbm model_iip3_open_dbm}
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model.tcl"} {
    if {[llength $::argv] != 1 || [lindex $::argv 0] ni {receive offset}} {
        puts stderr "usage: tclsh scripts/model.tcl receive|offset"
        exit 2
    }
    if {[catch {model::[lindex $::argv 0]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
