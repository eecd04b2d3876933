# =============================================================================
# kit_models.tcl           reader of the kit's ngspice model library
# =============================================================================

namespace eval crescent {
    # An empty path selects the kit's combined library under PDK_ROOT.
    variable kit_model_library ""

    # ngspice 45 drops the kit's tref = 30 ("unrecognized parameter (tref) -
    # ignored") and refers tc1 and tc2 to TNOM. The models do the same, so
    # that they match every bench that holds the kit devices.
    variable kit_model_tnom 27.0

    # logical lines by file, and read sections by file and section
    variable kit_model_files    [dict create]
    variable kit_model_sections [dict create]
}

proc crescent::kit_model_file {} {
    variable kit_model_library
    if {$kit_model_library ne ""} {
        return $kit_model_library
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "crescent: PDK_ROOT is not set, so the kit's model library cannot be read"
    }
    return [file join $::env(PDK_ROOT) {*}$tech::model_library]
}

# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------
# ngspice 45 cuts the end-of-line comments from every physical line first,
# then drops comment and blank lines, and only then joins the '+' lines. A
# comment inside a continued .param therefore ends at its own line, and a
# comment line between two parts of a card does not break it. The comment
# starts at ';' or '//' anywhere, and at '$' after a blank or a comma.

proc crescent::kit_model_strip {line} {
    if {[regexp -indices {;|//|[ \t,]\$} $line match]} {
        set start [lindex $match 0]
        if {[string index $line $start] eq ","} {
            incr start
        }
        set line [string range $line 0 [expr {$start - 1}]]
    }
    return [string trim $line]
}

# Logical lines of a file, each as {text number} with the number of its
# first physical line.
proc crescent::kit_model_lines {path} {
    variable kit_model_files
    if {[dict exists $kit_model_files $path]} {
        return [dict get $kit_model_files $path]
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "crescent: cannot read the kit model file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line [kit_model_strip $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "crescent: line $number of $path continues no line"
            }
            set previous [lindex $lines end 0]
            lset lines end 0 [string trim "$previous [string range $line 1 end]"]
            continue
        }
        lappend lines [list $line $number]
    }
    dict set kit_model_files $path $lines
    return $lines
}

# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------
# A section is read with every file that it includes, at any depth, in
# ngspice's order. Each file is read once. A file met a second time is
# skipped, which ngspice would read again, so this fails when a file read
# in between has redefined one of its parameters. An include loop fails,
# as ngspice 45 stops on one with a segmentation fault.

proc crescent::kit_model_section {{section tt}} {
    variable kit_model_sections
    if {![regexp {^\w+$} $section]} {
        error "crescent: '$section' is not a model library section name"
    }
    set library [file normalize [kit_model_file]]
    set key [list $library $section]
    if {[dict exists $kit_model_sections $key]} {
        return [dict get $kit_model_sections $key]
    }

    # lines of the section in the top file
    set lines [kit_model_lines $library]
    set first ""
    set last ""
    set index 0
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [lindex $entry 0]]
        set word [string tolower [lindex $words 0]]
        if {$first eq ""} {
            if {$word eq ".lib" && [llength $words] == 2
                    && [string equal -nocase [lindex $words 1] $section]} {
                set first [expr {$index + 1}]
            }
        } elseif {$word eq ".endl"} {
            set last [expr {$index - 1}]
            break
        }
        incr index
    }
    if {$first eq ""} {
        error "crescent: no section '.lib $section' in $library"
    }
    if {$last eq ""} {
        error "crescent: section '.lib $section' in $library has no .endl"
    }

    # every file in place
    set entries {}
    set files [list $library]
    set repeats {}
    kit_model_expand [lrange $lines $first $last] $library [list $library] \
        entries files repeats

    # subcircuits, and the cards outside them
    set params  [dict create]
    set models  [dict create]
    set options {}
    set subckts [dict create]
    set depth 0
    set position 0
    foreach entry $entries {
        incr position
        lassign $entry text path number
        set words [regexp -all -inline {\S+} $text]
        set word [string tolower [lindex $words 0]]
        set label "line $number of $path"
        if {$word eq ".subckt"} {
            if {$depth == 0} {
                if {[llength $words] < 2} {
                    error "crescent: $label has a .subckt without a name"
                }
                set name [string tolower [lindex $words 1]]
                set start $label
                set body {}
            }
            lappend body $text
            incr depth
            continue
        }
        if {$depth > 0} {
            lappend body $text
            if {$word eq ".ends"} {
                incr depth -1
                if {$depth == 0} {
                    dict lappend subckts $name [list [join $body \n] $path]
                }
            }
            continue
        }
        switch -- $word {
            .ends {
                error "crescent: $label has a .ends outside any subcircuit"
            }
            .param {
                # ngspice takes an empty .param, which the kit's hl and lh
                # sections hold
                set assignments [string range $text 6 end]
                if {[string trim $assignments] eq ""} {
                    continue
                }
                if {[catch {kit_model_assignments $assignments} pairs]} {
                    error "crescent: $label cannot be read ($pairs): $text"
                }
                foreach {parameter value} $pairs {
                    dict lappend params $parameter [list [kit_model_suffixes $value] $path $position]
                }
            }
            .model {
                if {![regexp -nocase {^\.model\s+(\S+)\s+([a-z]\w*)(.*)$} $text -> model type card]} {
                    error "crescent: $label is not a .model card: $text"
                }
                dict lappend models [string tolower $model] \
                    [list [string tolower $type] [string trim $card] $path]
            }
            .option - .options {
                lappend options [list $text $path]
            }
        }
    }
    if {$depth > 0} {
        error "crescent: subcircuit $name from $start has no .ends"
    }

    kit_model_repeats $params $repeats

    set result [dict create \
        name    $section \
        file    $library \
        files   $files   \
        params  $params  \
        models  $models  \
        options $options \
        subckts $subckts \
    ]
    dict set kit_model_sections $key $result
    return $result
}

# Appends the lines to the entries {text file number}, each included file
# in place of its .include line. chain holds the files that include this
# one, for the loop check.
proc crescent::kit_model_expand {lines path chain entries_name files_name repeats_name} {
    upvar 1 $entries_name entries $files_name files $repeats_name repeats
    if {[llength $chain] > 40} {
        error "crescent: includes nest more than 40 deep at $path"
    }
    foreach entry $lines {
        lassign $entry text number
        set word [string tolower [lindex [regexp -inline {^\S+} $text] 0]]
        if {$word in {.lib .endl}} {
            error "crescent: line $number of $path holds '$text', which the model reader does not follow"
        }
        if {$word ni {.inc .include}} {
            lappend entries [list $text $path $number]
            continue
        }
        if {![regexp {^\S+\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$} $text -> double single plain]} {
            error "crescent: line $number of $path is not an include of one file: $text"
        }
        set name "$double$single$plain"
        set child [file normalize [file join [file dirname $path] $name]]
        if {$child in $chain} {
            error "crescent: include loop at line $number of $path: [join [concat $chain [list $child]] { -> }]"
        }
        if {$child in $files} {
            lappend repeats [list $child [llength $entries] "line $number of $path"]
            continue
        }
        lappend files $child
        kit_model_expand [kit_model_lines $child] $child [concat $chain [list $child]] \
            entries files repeats
    }
}

# A file skipped at its second include must not have had a parameter
# redefined by another file since it was read.
proc crescent::kit_model_repeats {params repeats} {
    foreach repeat $repeats {
        lassign $repeat child position label
        dict for {name definitions} $params {
            set own ""
            foreach definition $definitions {
                lassign $definition - path index
                if {$index > $position} {
                    break
                }
                if {$path eq $child} {
                    set own $index
                } elseif {$own ne ""} {
                    error "crescent: $child is included again at $label after $path redefined its parameter $name, which ngspice would set back"
                }
            }
        }
    }
}

# Body of the one subcircuit of that name, with the file that holds it.
proc crescent::kit_model_subckt {section name} {
    set key [string tolower $name]
    set where "'.lib [dict get $section name]' of [dict get $section file]"
    if {![dict exists $section subckts $key]} {
        error "crescent: no subcircuit $name in $where"
    }
    set found [dict get $section subckts $key]
    if {[llength $found] != 1} {
        error "crescent: subcircuit $name is defined [llength $found] times in $where"
    }
    return [lindex $found 0]
}

# Type and parameters of the one .model card of that name, with brackets
# and quotes removed.
proc crescent::kit_model_card {section model} {
    set key [string tolower $model]
    set where "'.lib [dict get $section name]' of [dict get $section file]"
    set cards {}
    if {[dict exists $section models $key]} {
        set cards [dict get $section models $key]
    }
    if {[llength $cards] != 1} {
        error "crescent: expected one .model $model in $where, found [llength $cards]"
    }
    lassign [lindex $cards 0] type body
    if {[string index $body 0] eq "(" && [string index $body end] eq ")"} {
        set body [string range $body 1 end-1]
    }
    if {[catch {kit_model_assignments $body} pairs]} {
        error "crescent: .model $model in $where cannot be read ($pairs)"
    }
    set values {}
    foreach {name value} $pairs {
        if {[regexp {^\{(.*)\}$} $value -> inner]} {
            set value $inner
        }
        dict set values $name [string trim $value "\"' "]
    }
    return [dict create type $type values $values]
}

# The ngspice instance scale of the section (.option scale=1.0u), so that w
# and l in microns meet model lengths in meters.
proc crescent::kit_model_scale {section} {
    set values {}
    foreach option [dict get $section options] {
        foreach {- value} [regexp -all -inline -nocase {\mscale\s*=\s*(\S+)} [lindex $option 0]] {
            lappend values [kit_model_value $section $value "option scale"]
        }
    }
    if {[llength $values] == 0} {
        error "crescent: no '.option scale' in '.lib [dict get $section name]' of [dict get $section file]"
    }
    foreach value $values {
        if {abs($value / [lindex $values 0] - 1.0) > 1e-9} {
            error "crescent: '.lib [dict get $section name]' sets two scales ([lsort -unique $values])"
        }
    }
    set scale [lindex $values 0]
    if {!($scale > 0) || $scale > 1.0} {
        error "crescent: option scale = $scale is not a plausible length unit"
    }
    return $scale
}

# -----------------------------------------------------------------------------
# Assignments
# -----------------------------------------------------------------------------

# Splits "a = 1 b = {x + y}" into name value pairs, at '=' signs that are
# outside brackets and quotes and are not part of a comparison.
proc crescent::kit_model_assignments {body} {
    set marks {}
    set depth 0
    set quote ""
    set length [string length $body]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $body $index]
        if {$quote ne ""} {
            if {$char eq $quote} { set quote "" }
            continue
        }
        switch -- $char {
            ' - \" { set quote $char }
            ( - \{ { incr depth }
            ) - \} { incr depth -1 }
            = {
                set before [string index $body [expr {$index - 1}]]
                set after  [string index $body [expr {$index + 1}]]
                if {$depth == 0 && $after ne "=" && $before ni {= ! < >}} {
                    lappend marks $index
                }
            }
        }
    }
    if {$depth != 0 || $quote ne "" || [llength $marks] == 0} {
        error "unbalanced or empty assignment list '$body'"
    }

    set starts {}
    foreach mark $marks {
        if {![regexp -indices {([A-Za-z_]\w*)\s*$} [string range $body 0 [expr {$mark - 1}]] -> name]} {
            error "no name before '=' in '$body'"
        }
        lappend starts [lindex $name 0]
    }
    if {[string trim [string range $body 0 [expr {[lindex $starts 0] - 1}]]] ne ""} {
        error "text before the first name in '$body'"
    }

    set pairs {}
    foreach mark $marks start $starts next [lrange $starts 1 end] {
        set name [string trim [string range $body $start [expr {$mark - 1}]]]
        set last [expr {$next eq "" ? $length - 1 : $next - 1}]
        set value [string trim [string range $body [expr {$mark + 1}] $last]]
        if {$value eq ""} {
            error "no value for $name in '$body'"
        }
        lappend pairs [string tolower $name] $value
    }
    return $pairs
}

# Writes SPICE scale suffixes out as factors (0.09u -> 9e-08).
proc crescent::kit_model_suffixes {expression} {
    set factors {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {[^\w.]((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]+)(?![\w.])}
    set text " $expression"
    set result ""
    set start 0
    while {[regexp -indices -start $start $pattern $text whole number suffix]} {
        set mantissa [string range $text {*}$number]
        set letters  [string tolower [string range $text {*}$suffix]]
        set factor ""
        foreach {prefix value} $factors {
            if {[string match $prefix* $letters]} {
                set factor $value
                break
            }
        }
        append result [string range $text $start [expr {[lindex $number 0] - 1}]]
        if {$factor eq ""} {
            append result [string range $text {*}$number] [string range $text {*}$suffix]
        } else {
            append result "([format %.15g [expr {$mantissa * $factor}]])"
        }
        set start [expr {[lindex $whole 1] + 1}]
    }
    append result [string range $text $start end]
    return [string range $result 1 end]
}

# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------
# A value is nominal: statistical terms take their mean, and every name is
# resolved from the section, the last definition counting as in ngspice.

proc crescent::kit_model_parameter {section name {depth 0}} {
    set key [string tolower $name]
    if {![dict exists $section params $key]} {
        error "crescent: parameter $name is not defined in '.lib [dict get $section name]' of [dict get $section file]"
    }
    set expression [lindex [dict get $section params $key] end 0]
    try {
        return [kit_model_evaluate $section $expression [expr {$depth + 1}]]
    } trap {CRESCENT MODEL} {message} {
        error "crescent: parameter $name = '$expression' $message"
    }
}

# The value of an expression of the section's parameters.
proc crescent::kit_model_value {section expression label} {
    set expression [kit_model_suffixes [string map {\" "" ' ""} $expression]]
    try {
        return [kit_model_evaluate $section $expression 0]
    } trap {CRESCENT MODEL} {message} {
        error "crescent: $label = '$expression' in '.lib [dict get $section name]' of [dict get $section file] $message"
    } on error {message} {
        regsub {^crescent: } $message "" message
        error "crescent: $label = '$expression' in '.lib [dict get $section name]' of [dict get $section file]: $message"
    }
}

proc crescent::kit_model_evaluate {section expression depth} {
    if {$depth > 8} {
        error "crescent: parameters nest too deeply at '$expression'"
    }
    # ngspice reads 'x' as {x}
    set text [string tolower [string map {\{ ( \} )} $expression]]
    regsub -all {'([^']*)'} $text {(\1)} text
    set resolved ""
    set start 0
    foreach match [regexp -all -inline -indices {\m[a-z_]\w*\M(?!\s*\()} $text] {
        lassign $match first last
        append resolved [string range $text $start [expr {$first - 1}]]
        set word [string range $text $first $last]
        append resolved "([kit_model_parameter $section $word $depth])"
        set start [expr {$last + 1}]
    }
    append resolved [string range $text $start end]

    set evaluator [interp create -safe]
    try {
        $evaluator eval {
            proc tcl::mathfunc::gauss  {mean args} { return $mean }
            proc tcl::mathfunc::agauss {mean args} { return $mean }
        }
        set value [$evaluator eval [list expr $resolved]]
    } on error message {
        error "cannot be evaluated ($message)" {} {CRESCENT MODEL}
    } finally {
        interp delete $evaluator
    }
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "is not a finite number" {} {CRESCENT MODEL}
    }
    return $value
}
