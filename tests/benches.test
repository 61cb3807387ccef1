package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts benches.tcl]
set cases [file join $here cases]

proc case {name} {
    benches::read_text [file join $::cases $name]
}

test names-in-order {bench names in their order, other tables' names left out} -body {
    benches::names [case benches_config.toml]
} -result {receive lo_buffer_pulse model_offset}

test names-project {the project's configuration names its receive and wakeup benches} -body {
    set names [benches::names [benches::read_text [file join $here .. signoff subvane.toml]]]
    list [expr {"receive" in $names}] [expr {"wakeup" in $names}]
} -result {1 1}

test names-none {a configuration without a bench fails} -body {
    benches::names [case benches_none.toml]
} -returnCodes error -result {the configuration declares no bench}

test names-unnamed {a bench without a name fails} -body {
    benches::names [case benches_unnamed.toml]
} -returnCodes error -result {a bench above line 8 has no name}

test names-unnamed-last {a last bench without a name fails} -body {
    benches::names "\[\[bench\]\]\nname = \"receive\"\n\n\[\[bench\]\]\ndeck = \"benches/offset.sp\"\n"
} -returnCodes error -result {the last bench has no name}

test names-twice {a bench declared twice fails} -body {
    benches::names [case benches_twice.toml]
} -returnCodes error -result {the bench receive is declared twice}

test names-not-target {a name that can't be a make target fails} -body {
    benches::names [case benches_spaced.toml]
} -returnCodes error -match glob -result {*'receive fast', which can't be a make target}

test names-garbled {a name that is not a plain string fails} -body {
    benches::names "\[\[bench\]\]\nname = receive\n"
} -returnCodes error -match glob -result {line 2 holds a bench name that is not a plain string*}

test names-missing {a missing configuration fails} -body {
    case benches_absent.toml
} -returnCodes error -match glob -result {no configuration at *benches_absent.toml}

test command-none {the command exits with an error when it finds no bench} -body {
    exec tclsh [file join $here .. scripts benches.tcl] [file join $cases benches_none.toml]
} -returnCodes error -result {Error: the configuration declares no bench}

cleanupTests
