package require Tcl 8.6
package require csv

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    # Figures of benches that are not plain decks, by pattern, and what they
    # come from. A command bench that runs a deck of the project names it, so
    # that its transistor figures are traced like those of a plain deck.
    variable command_sources {
        receive.model_* model
        model*          model
        sequencer.*     {logic in Icarus}
        flow.*          {OpenROAD flow}
    }
    variable command_decks {
        receive benches/receive.sp
    }
    variable readme_begin "<!-- BEGIN RESULTS TABLE, written by make datasheet -->"
    variable readme_end "<!-- END RESULTS TABLE -->"
}

# CONFIGURATION

# Reads one value of a key that the datasheet uses: a string, a number,
# true or false, or a one-line array of strings.
proc datasheet::parse_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[measure::is_number $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            if {[string trim $item] eq ""} continue
            if {![regexp {^\s*"([^"\\]*)"\s*$} $item -> string]} {
                error "$where: '$item' is not a quoted string"
            }
            lappend items $string
        }
        return $items
    }
    error "$where: can't read the value '$text'"
}

proc datasheet::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# Collects the [[spec]], [[corner]], [[bench]] and [[cell]] entries of a
# configuration and of the files that it includes, in the order read.
# Keys that the datasheet doesn't use are skipped unparsed.
proc datasheet::read_config {path {config {}}} {
    if {$config eq ""} {
        set config [dict create spec {} corner {} bench {} cell {}]
    }
    set text [measure::read_text $path configuration]
    set used {name about figure unit min max stretch corners deck command extracted}

    set table ""
    set entry {}
    set number 0
    set pending ""
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trim [strip_comment $line]]
        if {$pending ne ""} {
            append pending " " $line
            if {[string first "\]" $line] >= 0} {
                set pending ""
            }
            continue
        }
        if {$line eq ""} continue

        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> header] || [regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> header]} {
            if {$table in {spec corner bench cell}} {
                dict lappend config $table $entry
            }
            set table $header
            set entry [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$where: can't read '$line'"
        }
        if {[string match {\[*} $value] && [string first "\]" $value] < 0} {
            set pending $value
            continue
        }

        if {$table eq "" && $key eq "include"} {
            foreach included [parse_value $value $where] {
                set config [read_config $included $config]
            }
        } elseif {$table in {spec corner bench cell} && $key in $used} {
            dict set entry $key [parse_value $value $where]
        }
    }
    if {$pending ne ""} {
        error "$path: an array is not closed"
    }
    if {$table in {spec corner bench cell}} {
        dict lappend config $table $entry
    }
    return $config
}

proc datasheet::corner_names {config} {
    set names [lmap corner [dict get $config corner] {dict get $corner name}]
    if {![llength $names]} {
        error "the configuration names no corner"
    }
    return $names
}

# Where a figure comes from, by its bench: a command bench by its name, a
# deck by whether it holds a block that the configuration simulates as
# extracted.
proc datasheet::origin {config figure} {
    variable command_sources
    variable command_decks
    set bench [lindex [split $figure .] 0]
    foreach {pattern kind} $command_sources {
        if {[string match $pattern $figure]} {
            return $kind
        }
    }
    foreach entry [dict get $config bench] {
        if {[dict get $entry name] ne $bench} continue
        if {[dict exists $entry deck]} {
            set path [dict get $entry deck]
        } elseif {[dict exists $command_decks $bench]} {
            set path [dict get $command_decks $bench]
        } else {
            continue
        }
        set deck [measure::read_text $path deck]
        set drawn {}
        foreach cell [dict get $config cell] {
            if {![dict exists $cell extracted]} continue
            set name [dict get $cell name]
            if {[regexp -line "^\\.include\\s+\\S*\\m$name\\.sp\\s*$" $deck]} {
                lappend drawn $name
            }
        }
        if {[llength $drawn]} {
            return "extracted [join $drawn {, }]"
        }
        return schematic
    }
    error "no source is known for the bench $bench of $figure"
}

# VALUES

# Reads spec/values.csv into a dict from row name to a list of
# {corner where value unit}.
proc datasheet::read_values {path corners} {
    set text [measure::read_text $path values]
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} {
        error "$path holds no value"
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # csv::split reads an unclosed quote as if it were closed.
        if {[regexp -all {"} $line] % 2 || [catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path line $number is not five fields: $line"
        }
        lassign $fields row where value unit
        if {![measure::is_number $value]} {
            error "$path line $number has '$value' where a number belongs"
        }
        if {![regexp {^([A-Za-z0-9_]+)} $where -> corner] || $corner ni $corners} {
            error "$path line $number names no corner of the configuration: '$where'"
        }
        dict lappend values $row [list $corner $where [expr {double($value)}] $unit]
    }
    return $values
}

# WORST OVER CORNERS

# Distance of a value inside its row's nearer limit, negative outside.
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {![llength $margins]} {
        error "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The entry {corner where value ...} nearest to failing its row, the first
# of equals.
proc datasheet::worst {spec entries} {
    if {![llength $entries]} {
        error "row [dict get $spec name] has no value"
    }
    set worst {}
    foreach entry $entries {
        set margin [margin $spec [lindex $entry 2]]
        if {$worst eq "" || $margin < $least} {
            set worst $entry
            set least $margin
        }
    }
    return $worst
}

proc datasheet::status {spec entries corners} {
    set wanted $corners
    if {[dict exists $spec corners]} {
        set wanted [dict get $spec corners]
    }
    set measured [lmap entry $entries {lindex $entry 0}]
    set missing {}
    foreach corner $wanted {
        if {$corner ni $measured} {
            lappend missing $corner
        }
    }

    if {![llength $entries]} {
        set status "not measured"
    } elseif {[llength $missing]} {
        set status "no value at [join $missing {, }]"
    } elseif {[margin $spec [lindex [worst $spec $entries] 2]] < 0} {
        set status "not met"
    } else {
        set status met
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append status " (stretch)"
    }
    return $status
}

# TEXT

proc datasheet::number {value} {
    format %.4g $value
}

proc datasheet::with_unit {text unit} {
    if {$unit eq ""} {
        return $text
    }
    return "$text $unit"
}

proc datasheet::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return [with_unit "[dict get $spec min] to [dict get $spec max]" $unit]
    }
    if {[dict exists $spec min]} {
        return [with_unit "at least [dict get $spec min]" $unit]
    }
    return [with_unit "at most [dict get $spec max]" $unit]
}

proc datasheet::escape {text} {
    regsub -all {([*`|\\])} $text {\\\1}
}

proc datasheet::list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set cell [escape $cell]
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# PLOT DATA

proc datasheet::write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc datasheet::gain_data {config values} {
    set corners [corner_names $config]
    foreach spec [dict get $config spec] {
        if {[dict get $spec figure] eq "receive.gain_db" && ![dict exists $spec corners]} {
            set gain $spec
        }
    }
    if {![info exists gain] || ![dict exists $values [dict get $gain name]]} {
        return {}
    }
    set lines [list "# index corner gain_db"]
    set index 0
    foreach corner $corners {
        incr index
        foreach entry [dict get $values [dict get $gain name]] {
            if {[lindex $entry 0] eq $corner} {
                lappend lines "$index $corner [lindex $entry 2]"
            }
        }
    }
    return [list [join $lines \n]\n [dict get $gain min]]
}

# Reads a model bench's baseband.dat, two columns of frequency in Hz and gain
# in dB, with or without the header that names them.
proc datasheet::baseband_data {path} {
    set text [measure::read_text $path "baseband response"]
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$first eq {frequency_hz gain_db}} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] < 2} {
        error "$path holds fewer than two points"
    }
    set number 0
    set rows [list "# frequency_hz gain_db"]
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![measure::is_number [lindex $words 0]] || ![measure::is_number [lindex $words 1]]} {
            error "$path has a line that is not a frequency and a gain: $line"
        }
        if {[lindex $words 0] <= 0} {
            error "$path has a frequency that is not positive: $line"
        }
        lappend rows [join $words " "]
    }
    return [join $rows \n]\n
}

proc datasheet::wakeup_data {path} {
    set table [measure::read_table $path]
    set names {time en ready clamp bias_en out_ip out_in out_qp out_qn}
    set columns [lmap name $names {measure::column $table $name}]
    set rows [list "# [join $names { }]"]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [join [lmap column $columns {lindex $column $index}] " "]
    }
    return [join $rows \n]\n
}

# The corners at which a bench ran, in the configuration's order, or none
# when the run holds no runs of that bench. A bench folder with no corner
# in it fails.
proc datasheet::bench_corners {run bench corners} {
    set folder [file join $run spec $bench]
    if {![file isdirectory $folder]} {
        return {}
    }
    set found [lmap corner $corners {
        if {![file isdirectory [file join $folder $corner]]} continue
        set corner
    }]
    if {![llength $found]} {
        error "$folder holds no run at any corner of the configuration"
    }
    return $found
}

# Reads the figures that a bench's post script printed as 'name = number'.
proc datasheet::printed {path names} {
    set text [measure::read_text $path "post log"]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name word] && $name in $names} {
            if {![measure::is_number $word]} {
                error "$path gives '$word' for $name"
            }
            dict set figures $name $word
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path does not print $name"
        }
    }
    return $figures
}

# POWER

# Supply power at tt from the run's row on receive.power_mw, and the LO drive
# power that the receive bench's run log prints at tt.
proc datasheet::power {run config values} {
    set specs [lmap spec [dict get $config spec] {
        if {[dict get $spec figure] ne "receive.power_mw"} continue
        set spec
    }]
    if {[llength $specs] != 1} {
        error "[llength $specs] rows of the configuration take receive.power_mw, not 1"
    }
    set spec [lindex $specs 0]
    set name [dict get $spec name]
    if {![dict exists $spec unit] || [dict get $spec unit] ne "mW"} {
        error "the $name row is not in mW"
    }
    set at_tt {}
    if {[dict exists $values $name]} {
        set at_tt [lmap entry [dict get $values $name] {
            if {[lindex $entry 0] ne "tt"} continue
            set entry
        }]
    }
    if {![llength $at_tt]} {
        error "the run holds no value of the $name row at tt"
    }
    set supply [lindex [worst $spec $at_tt] 2]
    set drive [measure::logged [file join $run spec receive tt command.log] lo_drive_mw]
    return [dict create row $name supply_mw $supply lo_drive_mw $drive]
}

# README

proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

# Puts the block in place of the lines between the README's two markers. Each
# marker must stand once, on a line of its own, and the begin marker first.
proc datasheet::readme_with {text block} {
    variable readme_begin
    variable readme_end
    set lines [split $text \n]
    set trimmed [lmap line $lines {string trim $line}]
    set begins [lsearch -all -exact $trimmed $readme_begin]
    set ends [lsearch -all -exact $trimmed $readme_end]
    if {[llength $begins] != 1 || [llength $ends] != 1} {
        error "the README holds the begin marker [llength $begins] times and the end marker [llength $ends] times, not once each"
    }
    if {[lindex $ends 0] < [lindex $begins 0]} {
        error "the README's end marker stands before its begin marker"
    }
    set kept [concat [lrange $lines 0 [lindex $begins 0]] [split $block \n] [lrange $lines [lindex $ends 0] end]]
    return [join $kept \n]
}

# RESULTS

# Everything is read and composed before the first file is written, so that a
# run that can't be read leaves the results, the README and the plot data as
# they were.
proc datasheet::write {run config_path commit date results readme data} {
    foreach {word name} [list $commit commit $date date] {
        if {[string trim $word] eq ""} {
            error "no $name is given for the run in $run"
        }
    }
    set config [read_config $config_path]
    set corners [corner_names $config]
    set values [read_values [file join $run spec values.csv] $corners]
    set specs [dict get $config spec]
    foreach spec $specs {
        foreach key {name about figure} {
            if {![dict exists $spec $key]} {
                error "a row of $config_path has no $key"
            }
        }
    }
    foreach row [dict keys $values] {
        if {$row ni [lmap spec $specs {dict get $spec name}]} {
            error "values.csv holds the row $row, which $config_path does not define"
        }
    }
    set readme_text [measure::read_text $readme README]
    set label "commit $commit, $date"

    # Summary table
    set summary {}
    set by_corner {}
    foreach spec $specs {
        set name [dict get $spec name]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set worst_text none
        set where ""
        if {[llength $entries]} {
            lassign [worst $spec $entries] - where value
            set worst_text [with_unit [number $value] $unit]
        }
        set source [origin $config [dict get $spec figure]]
        if {[string match "*.noise*" [dict get $spec about]]} {
            append source ", .noise estimate"
        }
        lappend summary [list [dict get $spec about] [limit_text $spec] $worst_text $where $source [status $spec $entries $corners]]

        if {![llength $entries]} continue
        set cells [list $name $unit]
        foreach corner $corners {
            set at [lmap entry $entries {
                if {[lindex $entry 0] ne $corner} continue
                set entry
            }]
            if {[llength $at]} {
                lappend cells [number [lindex [worst $spec $at] 2]]
            } elseif {[dict exists $spec corners] && $corner ni [dict get $spec corners]} {
                lappend cells ""
            } else {
                lappend cells none
            }
        }
        lappend by_corner $cells
    }
    set power [power $run $config $values]

    # README table
    set readme_rows [lmap row $summary {
        lassign $row about limit worst where - status
        list $about $limit $worst $where $status
    }]
    set block [list "" "Figures of the run of commit $commit on $date, as in the datasheet." "" \
        [markdown_table {Row Limit Worst Where Status} $readme_rows] ""]
    set readme_text [readme_with $readme_text [join $block \n]]

    # Plot data
    set files [dict create]
    set notes {}
    set settings [list "run_label = \"$label\""]

    set gain [gain_data $config $values]
    if {[llength $gain]} {
        dict set files gain.dat [lindex $gain 0]
        lappend settings "gain_min = [lindex $gain 1]" "gain_corners = \"$corners\""
    } else {
        lappend notes "The run holds no value of the conversion gain row, so the gain plot is not drawn."
    }

    set baseband_corners [bench_corners $run receive $corners]
    foreach corner $baseband_corners {
        dict set files baseband_$corner.dat [baseband_data [file join $run spec receive $corner baseband.dat]]
    }
    if {[llength $baseband_corners]} {
        lappend settings "baseband_corners = \"$baseband_corners\""
    } else {
        lappend notes "The run holds no receive bench, so the model's baseband response is not plotted."
    }

    set wakeup_corners [bench_corners $run wakeup $corners]
    set wakeup_corner [lindex $wakeup_corners 0]
    if {[llength $wakeup_corners]} {
        dict set files wakeup.dat [wakeup_data [file join $run spec wakeup $wakeup_corner wakeup.dat]]
        lappend settings "wakeup_corner = \"$wakeup_corner\""
    } else {
        lappend notes "The run holds no wakeup bench, so the wake-up waveform and the output DC with the LO running are not given."
    }
    dict set files settings.gp [join $settings \n]\n

    # Text
    set text {}
    lappend text ".. Generated by scripts/datasheet.tcl (make datasheet) from the signoff run of $label." \
        ".. Edit the script, not this file." "" "Results" "-------" ""
    lappend text "The figures below come from the signoff run of commit $commit, made on $date.\
        Worst is the value nearest to the limit over the corners and, where a row has them, over the mismatch samples.\
        A 3 sigma row gives the mean less and plus three standard deviations at each corner.\
        In the source column, an extracted block was simulated as extracted from its layout and every other block as a schematic." ""
    lappend text [list_table "Results, $label" {Row Limit Worst Where Source Status} $summary] ""

    set supply [dict get $power supply_mw]
    set drive [dict get $power lo_drive_mw]
    lappend text "The supply power is drawn from VDD and VDDLO with the LO running.\
        The LO drive power is what the receive testbench's four LO sources spend behind their 50 ohm\
        to drive the LO pins, which neither supply carries." ""
    lappend text [list_table "Power with the LO running at tt, $label" {Figure Power} [list \
        [list "Supply power, VDD and VDDLO (row [dict get $power row])" [with_unit [number $supply] mW]] \
        [list "LO drive power of the four LO sources" [with_unit [number $drive] mW]] \
        [list "Supply and LO drive together" [with_unit [number [expr {$supply + $drive}]] mW]]]] ""

    lappend text [list_table "Worst at each corner, $label" [concat Row Unit $corners] $by_corner] ""

    if {[llength $baseband_corners] && [llength $gain]} {
        set rows {}
        foreach line [lrange [split [string trim [lindex $gain 0]] \n] 1 end] {
            lassign $line - corner gain_db
            if {$corner ni $baseband_corners} continue
            set pole [dict get [printed [file join $run spec receive $corner command.log] pole] pole]
            lappend rows [list $corner [with_unit [number $gain_db] dB] [with_unit [number [expr {$pole / 1e6}]] MHz]]
        }
        lappend text "The conversion gain is the receive bench's, on the extracted core, and the baseband pole is\
            the model's, from the TIA block run with every switch off. Rf is rsil, whose resistance rises with\
            temperature, so from a cold corner to the hot one of the same process the gain rises and the pole falls.\
            Rf and Cf also follow the passives' corner (worst case at the slow corners, best case at the fast ones),\
            which moves the pole about as much." ""
        lappend text [list_table "Conversion gain and baseband pole at each corner, $label" {Corner {Gain at 4 MHz} {Baseband pole}} $rows] ""
    }

    if {[llength $wakeup_corners]} {
        set rows {}
        foreach corner $wakeup_corners {
            set figures [printed [file join $run spec wakeup $corner post.log] {vout_dc_i_mv vout_dc_q_mv}]
            lappend rows [list $corner [number [dict get $figures vout_dc_i_mv]] [number [dict get $figures vout_dc_q_mv]]]
        }
        lappend text "The wakeup bench also prints the differential output DC at the end of its run,\
            with the LO running, no RF input and no mismatch. These figures are about the size of the run's own\
            integration error, which reached 0.19 mV at ss_hot against a run with a ten times tighter\
            tolerance (design notes, smooth LO edges)." ""
        lappend text [list_table "Output DC with the LO running, $label" {Corner {I (mV)} {Q (mV)}} $rows] ""
    }

    foreach note $notes {
        lappend text $note ""
    }
    if {[llength $gain]} {
        lappend text ".. figure:: images/gain.png" "" \
            "   Conversion gain at 4 MHz at each corner, extracted core, $label." ""
    }
    if {[llength $baseband_corners]} {
        lappend text ".. figure:: images/baseband.png" "" \
            "   Baseband response of the real-number model at [join $baseband_corners {, }], $label." ""
    }
    if {[llength $wakeup_corners]} {
        lappend text ".. figure:: images/wakeup.png" "" \
            "   Wake-up from EN at $wakeup_corner with no RF input, extracted core with the co-simulated sequencer, $label." ""
    }

    # Files
    file delete -force $data
    file mkdir $data
    dict for {name content} $files {
        write_file [file join $data $name] $content
    }
    write_file $results [join $text \n]
    write_file $readme $readme_text
    foreach note $notes {
        puts stderr "note: $note"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} {
    if {[llength $::argv] != 7} {
        puts stderr "usage: tclsh scripts/datasheet.tcl RUN CONFIG COMMIT DATE RESULTS README DATA"
        exit 2
    }
    if {[catch {datasheet::write {*}$::argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
