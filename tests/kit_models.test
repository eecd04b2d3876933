# =============================================================================
# kit_models.test          reader of the kit's ngspice model library
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent_models

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc section {library name} {
    set crescent::kit_model_library [case $library]
    try {
        return [crescent::kit_model_section $name]
    } finally {
        set crescent::kit_model_library ""
    }
}

proc values {section names} {
    lmap name $names {
        format %g [crescent::kit_model_parameter $section $name]
    }
}

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Values of parameters as ngspice reads them from one section of a library,
# from one run that holds a voltage source at each value.
set runs 0
proc ngspice_values {library name names} {
    set directory [file join $::scratch run[incr ::runs]]
    file mkdir $directory
    set deck [file join $directory values.spice]
    set channel [open $deck w]
    puts $channel "* kit-model reader against ngspice"
    puts $channel ".lib \"[case $library]\" $name"
    set index 0
    foreach parameter $names {
        incr index
        puts $channel "v$index n$index 0 {$parameter}"
    }
    puts $channel ".control"
    puts $channel "set numdgt=12"
    puts $channel "op"
    for {set index 1} {$index <= [llength $names]} {incr index} {
        puts $channel "print v(n$index)"
    }
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: $line"
        }
    }
    set result {}
    for {set index 1} {$index <= [llength $names]} {incr index} {
        if {![regexp -line "^v\\(n$index\\) = (\\S+)\$" $output -> value]
                || ![string is double -strict $value]} {
            error "no v(n$index) in the ngspice output: $output"
        }
        lappend result [format %g $value]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Comments
# -----------------------------------------------------------------------------
# ngspice 45 cuts the end-of-line comment from each physical line before it
# joins the '+' lines, so a comment on a continued .param ends at its own
# line. The same library is read by ngspice and by the reader.

set numbered {first second third fourth fifth sixth seventh eighth ninth tenth
    eleventh twelfth thirteenth fourteenth fifteenth}

test kit-models-comment-1 {comments inside continued cards read as in ngspice} -body {
    set library kit_models_comments.lib.spice
    list [values [section $library tt] $::numbered] [ngspice_values $library tt $::numbered]
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}

test kit-models-comment-2 {a ';' inside braces cuts the card in ngspice and in the reader} -body {
    set library kit_models_comments.lib.spice
    set simulated [catch {ngspice_values $library brace {closed}} message]
    set read [catch {section $library brace} reason]
    list $simulated [string match {*ngspice failed*opened=\{16 closed=18*} $message] \
        $read [string match {*line 27 of *cannot be read (unbalanced*} $reason]
} -result {1 1 1 1}

# ngspice 45 reads 'a = 5 $x' and 'a = {5,$x}' with the '$' as a comment,
# and fails on 'a = {5}$x'. 'a = 5 --3' reads 8, so '--' starts none.
test kit-models-comment-3 {where an end-of-line comment starts} -body {
    set lines [list {a = 5 $x} "a = \{5,\$x\}" {a = {5}$x} {a = 7//x} {a = 5 --3} {r1 a b 1;x}]
    set expected [list {a = 5} "a = \{5," {a = {5}$x} {a = 7} {a = 5 --3} {r1 a b 1}]
    set stripped [lmap line $lines {crescent::kit_model_strip $line}]
    expr {$stripped eq $expected ? "match" : $stripped}
} -result match

# -----------------------------------------------------------------------------
# Includes
# -----------------------------------------------------------------------------
# The tt section of kit_models_nested.lib.spice sets order = 0 and includes
# first.spice (order = 1), which includes deeper/second.spice, which
# includes ../third.spice (order = 3) before it sets order = 2. In ngspice's
# order the last value is 2, and total = 2 + 1 + 2 + 3 + 4 = 12. ngspice
# reads the value 'first+1' in quotes as in braces.

test kit-models-include-1 {three levels of includes read in ngspice's order} -body {
    set library kit_models_nested.lib.spice
    set names {order total shared quoted}
    list [values [section $library tt] $names] [ngspice_values $library tt $names]
} -result {{2 12 4 2} {2 12 4 2}}

test kit-models-include-2 {files are read depth first, each once} -body {
    set length [string length "$::cases/"]
    lmap path [dict get [section kit_models_nested.lib.spice tt] files] {
        string range $path $length end
    }
} -result {kit_models_nested.lib.spice kit_models/first.spice kit_models/deeper/second.spice kit_models/third.spice kit_models/shared.spice}

# shared.spice is included by first.spice and again by the top file. ngspice
# reads it twice and ignores the second subcircuit with a warning.
test kit-models-include-3 {subcircuits and model cards of every level, a file included twice read once} -body {
    set library [section kit_models_nested.lib.spice tt]
    set length [string length "$::cases/"]
    set result {}
    foreach name {kit_models_shared kit_models_divider} {
        lassign [crescent::kit_model_subckt $library $name] body path
        lappend result [llength [split $body \n]] [string range $path $length end]
    }
    lappend result [crescent::kit_model_card $library kit_models_sheet]
} -result {3 kit_models/shared.spice 4 kit_models/third.spice {type r values {rsh first*0.5 tc1 0.0}}}

# The redefined section sets shared = 5 between two includes of shared.spice
# (shared = 4). ngspice reads the file again and takes 4, so the reader,
# which reads it once, must fail.
test kit-models-include-4 {a file included again after a parameter of it was redefined fails} -body {
    set simulated [ngspice_values kit_models_nested.lib.spice redefined shared]
    set status [catch {section kit_models_nested.lib.spice redefined} message]
    list $simulated $status \
        [string match {*shared.spice is included again at line 15 of *after *redefined its parameter shared*} $message]
} -result {4 1 1}

# ngspice 45 stops with a segmentation fault on an include loop (a deck that
# reads a file which includes a file which includes the first).
test kit-models-include-5 {an include loop fails} -body {
    section kit_models_broken.lib.spice loop
} -returnCodes error -match glob \
    -result {*include loop at line 5 of *loop_second.spice: *broken.lib.spice -> *loop_first.spice -> *loop_second.spice -> *loop_first.spice}

test kit-models-include-6 {a missing included file fails} -body {
    section kit_models_broken.lib.spice missing
} -returnCodes error -match glob -result {*cannot read the kit model file *kit_models/no_such_file.spice}

# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

test kit-models-section-1 {a missing section fails} -body {
    section kit_models_nested.lib.spice nokit
} -returnCodes error -match glob -result {*no section '.lib nokit' in *kit_models_nested.lib.spice}

test kit-models-section-2 {a section without .endl fails} -body {
    section kit_models_broken.lib.spice unended
} -returnCodes error -match glob -result {*section '.lib unended' in *kit_models_broken.lib.spice has no .endl}

test kit-models-section-3 {a missing library file fails} -body {
    section kit_models_no_such_file.lib.spice tt
} -returnCodes error -match glob -result {*cannot read the kit model file *kit_models_no_such_file.lib.spice}

test kit-models-section-4 {a section name that is not one word fails} -body {
    section kit_models_nested.lib.spice {t t}
} -returnCodes error -match glob -result {*'t t' is not a model library section name*}

test kit-models-section-5 {a section is kept once read} -body {
    set copy [file join $scratch copy]
    file mkdir $copy
    file copy [case kit_models_nested.lib.spice] [case kit_models] $copy
    set crescent::kit_model_library [file join $copy kit_models_nested.lib.spice]
    set first [crescent::kit_model_section tt]
    file delete -force $copy
    set again [crescent::kit_model_section tt]
    list [expr {$first eq $again}] [values $again total]
} -cleanup {
    set crescent::kit_model_library ""
} -result {1 12}

# -----------------------------------------------------------------------------
# Garbled lines
# -----------------------------------------------------------------------------
# A line that the reader cannot take apart fails the whole section. The
# readers before this one kept an unsplit .param line, so that only a name
# in it failed. A value that cannot be evaluated still fails only when a
# caller asks for it.

test kit-models-garbled-1 {a .param line that cannot be split fails the section} -body {
    section kit_models_garbled.lib.spice unsplit
} -returnCodes error -match glob -result {*line 7 of *kit_models_garbled.lib.spice cannot be read (*): .param = 4}

test kit-models-garbled-2 {a value that cannot be evaluated fails when it is asked for} -body {
    set library [section kit_models_garbled.lib.spice value]
    list [values $library good] [catch {values $library width} message] \
        [string match {*parameter width = '{2q}' cannot be evaluated*} $message]
} -result {1 1 1}

test kit-models-garbled-3 {an include without a file fails} -body {
    section kit_models_garbled.lib.spice include
} -returnCodes error -match glob -result {*line 17 of *kit_models_garbled.lib.spice is not an include of one file: .include}

test kit-models-garbled-4 {a subcircuit without .ends fails} -body {
    section kit_models_garbled.lib.spice unclosed
} -returnCodes error -match glob -result {*subcircuit kit_models_open from line 21 of *kit_models_garbled.lib.spice has no .ends}

test kit-models-garbled-5 {a .lib inside a section fails} -body {
    section kit_models_garbled.lib.spice nested
} -returnCodes error -match glob -result {*line 26 of *holds '.lib kit_models_nested.lib.spice tt', which the model reader does not follow}

test kit-models-garbled-6 {a continuation line that continues nothing fails} -body {
    section kit_models_garbled.lib.spice orphan
} -returnCodes error -match glob -result {*line 5 of *kit_models/orphan.spice continues no line}

test kit-models-garbled-7 {a .model card without a type fails} -body {
    section kit_models_garbled.lib.spice model
} -returnCodes error -match glob -result {*line 34 of *kit_models_garbled.lib.spice is not a .model card: .model kit_models_untyped}

# -----------------------------------------------------------------------------
# Packages
# -----------------------------------------------------------------------------

test kit-models-package-1 {the drawing package holds no model or netlist procedure} -body {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $root lib]]
        $child eval {
            package require crescent
            lmap pattern {kit_model_* mim_array_capacitance xres_serpentine_resistance spiral_model spiral_insert} {
                llength [info commands crescent::$pattern]
            }
        }
    } finally {
        interp delete $child
    }
} -result {0 0 0 0 0}

file delete -force $scratch
cleanupTests
