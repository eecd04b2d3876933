# =============================================================================
# parameters.test          number forms and bounds of every primitive
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

# The check of a primitive, which returns its parameters or fails.
proc check {primitive overrides} {
    return [crescent::${primitive}_check $overrides]
}

# guard_ring needs only a cell name outside Magic.
proc ring {overrides} {
    return [concat {cell crescent_mos_n_w5_nf8_l0p15} $overrides]
}

# A glob pattern for an error that names the primitive, the key and the
# value as given.
proc names {primitive key value} {
    set value [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $value]
    return "crescent: $primitive parameter $key = $value *"
}

proc names_quoted {primitive key value} {
    set value [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $value]
    return "crescent: $primitive parameter $key = '$value' *"
}

# -----------------------------------------------------------------------------
# Number forms
# -----------------------------------------------------------------------------

set index 0
foreach value {2.5 1e3 1E-3 -0.5 +4.25 0 0.0 10} {
    test parameters-number-pass-[incr index] "plain decimal '$value' passes" {
        crescent::require_number mos w $value
    } {}
}

set index 0
foreach {value reason} {
    NaN     {not a number}
    Inf     {not a number}
    -Inf    {not a number}
    inf     {not a number}
    1e999   {not a finite number}
    0x1p3   {not a number}
    0x8     {not a number}
    010     {not a number}
    { 8}    {not a number}
    {8 }    {not a number}
    5.      {not a number}
    .5      {not a number}
    0b11    {not a number}
    0o7     {not a number}
    1_0     {not a number}
    {}      {not a number}
    wide    {not a number}
} {
    test parameters-number-fail-[incr index] "'$value' is refused as a number" -body {
        crescent::require_number mos w $value
    } -returnCodes error -match glob -result "[names_quoted mos w $value]$reason*"
}

set index 0
foreach value {0 1 8 10 200} {
    test parameters-integer-pass-[incr index] "plain count '$value' passes" {
        crescent::require_integer mos nf $value
    } {}
}

set index 0
foreach value {{ 8} {8 } 010 08 0x8 0o10 0b1000 +8 -8 8.0 1e1 NaN Inf {} four} {
    test parameters-integer-fail-[incr index] "'$value' is refused as a count" -body {
        crescent::require_integer mos nf $value
    } -returnCodes error -match glob -result "[names_quoted mos nf $value]not an integer*"
}

test parameters-grid-1 {a size too large for the grid fails by name} -body {
    crescent::require_on_grid mos w 1e12
} -returnCodes error -match glob -result {crescent: mos parameter w = 1e12 is too large to place on the 0.005 um grid*}

test parameters-grid-2 {the spiral's doubled grid is named in the error} -body {
    crescent::require_on_grid spiral width 10.005 0.01
} -returnCodes error -match glob -result {crescent: spiral parameter width = 10.005 is off the 0.01 um grid*}

test parameters-known-1 {an unknown device names the primitive and key} -body {
    check mos {device nokit_fet}
} -returnCodes error -match glob -result {crescent: mos parameter device = 'nokit_fet' is an unknown device in the sky130A tech*}

test parameters-known-2 {a device name with a blank is unknown} -body {
    check mim_array {device { cap_mim_m3_1}}
} -returnCodes error -match glob -result {crescent: mim_array parameter device = ' cap_mim_m3_1' is an unknown capacitor*}

# -----------------------------------------------------------------------------
# Probes of the review
# -----------------------------------------------------------------------------
# Each call passed the old checks and then crashed or hung Magic, gave a
# cell name with a blank, a raw Tcl error or a derived value in the error.

set index 0
foreach {primitive overrides key value} {
    mos             {w 1e9}                  w         1e9
    diff_pair       {w 1e9}                  w         1e9
    cascode_mirror  {w 1e9}                  w         1e9
    xres_serpentine {length 1e7}             length    1e7
    pnp_array       {spacing 1e6}            spacing   1e6
    spiral          {diameter 1e6}           diameter  1e6
    spiral          {width 10.001}           width     10.001
    spiral          {diameter -200}          diameter  -200
    mos             {nf 200 tap 0 dummies 0} nf        200
} {
    test parameters-probe-[incr index] "$primitive $overrides fails by name" -body {
        check $primitive $overrides
    } -returnCodes error -match glob -result [names $primitive $key $value]
}

test parameters-probe-[incr index] {guard_ring width 1e6 fails by name} -body {
    check guard_ring [ring {width 1e6}]
} -returnCodes error -match glob -result [names guard_ring width 1e6]

set index 0
foreach {primitive key} {
    mos             nf
    diff_pair       nf
    cascode_mirror  nf
    cascode_mirror  ratio
    mim_array       rows
    mim_array       columns
    mim_array       cover
    xres_serpentine segments
    spiral          turns
} {
    foreach value {{ 8} 010 0x8 0x4} {
        test parameters-count-[incr index] "$primitive $key '$value' fails by name" -body {
            check $primitive [list $key $value]
        } -returnCodes error -match glob -result [names_quoted $primitive $key $value]
    }
}

set index 0
foreach {primitive key} {
    mos             w
    mos             l
    mos             strap
    diff_pair       w
    diff_pair       l
    diff_pair       strap
    cascode_mirror  w
    cascode_mirror  l
    cascode_mirror  lc
    mim_array       w
    mim_array       l
    mim_array       bus
    xres_serpentine width
    xres_serpentine length
    pnp_array       unit
    pnp_array       spacing
    spiral          diameter
    spiral          width
    spiral          spacing
    spiral          lead
} {
    foreach value {NaN Inf -Inf} {
        test parameters-finite-[incr index] "$primitive $key $value fails by name" -body {
            check $primitive [list $key $value]
        } -returnCodes error -match glob -result [names_quoted $primitive $key $value]
    }
}
foreach key {width clearance} {
    foreach value {NaN Inf -Inf} {
        test parameters-finite-[incr index] "guard_ring $key $value fails by name" -body {
            check guard_ring [ring [list $key $value]]
        } -returnCodes error -match glob -result [names_quoted guard_ring $key $value]
    }
}

# -----------------------------------------------------------------------------
# Upper bounds
# -----------------------------------------------------------------------------
# Each bound passes and one grid step past it fails with the key and the
# value given. FET finger w and l stop at the largest bins of the kit's
# models (1010 um and 20.2 um).

set index 0
foreach {primitive inside past key} {
    mos             {w 1010}                       {w 1010.005}                   w
    mos             {device pfet_01v8 w 1010}      {device pfet_01v8 w 1010.005}  w
    mos             {device pfet_01v8_lvt w 1010 l 0.35} {device pfet_01v8_lvt w 1010.005 l 0.35} w
    mos             {l 20.2 nf 1 dummies 0}        {l 20.205 nf 1 dummies 0}      l
    mos             {device pfet_01v8_lvt l 20.2 nf 1 dummies 0} {device pfet_01v8_lvt l 20.205 nf 1 dummies 0} l
    mos             {strap 10}                     {strap 10.005}                 strap
    diff_pair       {w 1010}                       {w 1010.005}                   w
    diff_pair       {strap 10}                     {strap 10.005}                 strap
    cascode_mirror  {w 1010}                       {w 1010.005}                   w
    cascode_mirror  {ratio 16}                     {ratio 17}                     ratio
    mim_array       {w 30}                         {w 30.005}                     w
    mim_array       {l 30}                         {l 30.005}                     l
    mim_array       {rows 20}                      {rows 21}                      rows
    mim_array       {columns 20}                   {columns 21}                   columns
    mim_array       {bus 10}                       {bus 10.005}                   bus
    mim_array       {cover 100}                    {cover 101}                    cover
    xres_serpentine {length 100}                   {length 100.005}               length
    xres_serpentine {segments 50}                  {segments 51}                  segments
    pnp_array       {spacing 20}                   {spacing 20.005}               spacing
    spiral          {turns 5}                      {turns 6}                      turns
    spiral          {diameter 500}                 {diameter 500.01}              diameter
    spiral          {turns 1 diameter 300 width 30 lead 30} {turns 1 diameter 300 width 30.01 lead 31} width
    spiral          {turns 2 spacing 20}           {turns 2 spacing 20.01}        spacing
    spiral          {lead 250}                     {lead 250.01}                  lead
} {
    incr index
    test parameters-bound-$index-inside "$primitive $inside passes" -body {
        dict size [check $primitive $inside]
    } -match regexp -result {^[1-9][0-9]*$}
    test parameters-bound-$index-past "$primitive $past fails by name" -body {
        check $primitive $past
    } -returnCodes error -match glob -result "[names $primitive $key [dict get $past $key]]is over its maximum*"
}
foreach {inside past key} {
    {width 10}      {width 10.005}      width
    {clearance 50}  {clearance 50.005}  clearance
} {
    incr index
    test parameters-bound-$index-inside "guard_ring $inside passes" -body {
        dict size [check guard_ring [ring $inside]]
    } -match regexp -result {^[1-9][0-9]*$}
    test parameters-bound-$index-past "guard_ring $past fails by name" -body {
        check guard_ring [ring $past]
    } -returnCodes error -match glob -result "[names guard_ring $key [dict get $past $key]]is over its maximum*"
}

# Past the bin, before the reach: diff_pair and cascode_mirror rows carry
# dummies, so no finger is within reach at 20.2 um.
set index 0
foreach {primitive key} {
    diff_pair       l
    cascode_mirror  l
    cascode_mirror  lc
} {
    test parameters-bin-[incr index] "$primitive $key past the largest bin fails by name" -body {
        check $primitive [list $key 20.205]
    } -returnCodes error -match glob -result "[names $primitive $key 20.205]is over its maximum 20.2*"
}

# -----------------------------------------------------------------------------
# Latch-up reach of finger rows
# -----------------------------------------------------------------------------
# A row must be tappable from its ends, so the finger count is held with or
# without taps of its own. At L = 0.15 um the dummies cost two fingers.

set index 0
foreach {primitive inside past key} {
    mos             {nf 33}                        {nf 34}                        nf
    mos             {nf 35 dummies 0}              {nf 36 dummies 0}              nf
    mos             {nf 35 dummies 0 tap 0}        {nf 36 dummies 0 tap 0}        nf
    mos             {nf 22 l 0.5}                  {nf 23 l 0.5}                  nf
    mos             {nf 24 l 0.5 dummies 0 tap 0}  {nf 25 l 0.5 dummies 0 tap 0}  nf
    mos             {nf 1 l 8.685}                 {nf 1 l 8.69}                  l
    diff_pair       {nf 16}                        {nf 20}                        nf
    diff_pair       {nf 8 l 0.5}                   {nf 12 l 0.5}                  nf
    diff_pair       {nf 4 l 2.23}                  {nf 4 l 2.235}                 l
    cascode_mirror  {nf 33 l 0.15 lc 0.15}         {nf 34 l 0.15 lc 0.15}         nf
    cascode_mirror  {nf 8 l 2 lc 0.15}             {nf 9 l 2 lc 0.15}             nf
    cascode_mirror  {nf 8 l 0.15 lc 2}             {nf 9 l 0.15 lc 2}             nf
    cascode_mirror  {nf 1 l 8.685 lc 0.5}          {nf 1 l 8.69 lc 0.5}           l
    cascode_mirror  {nf 1 l 2 lc 8.685}            {nf 1 l 2 lc 8.69}             lc
} {
    incr index
    test parameters-reach-$index-inside "$primitive $inside passes" -body {
        dict size [check $primitive $inside]
    } -match regexp -result {^[1-9][0-9]*$}
    test parameters-reach-$index-past "$primitive $past fails by name" -body {
        check $primitive $past
    } -returnCodes error -match glob -result "[names $primitive $key [dict get $past $key]]*latch-up reach*"
}

test parameters-reach-count {the count over the reach names the most fingers} -body {
    check mos {nf 200 tap 0 dummies 0}
} -returnCodes error -match glob -result {*nf = 200 is over its maximum 35, the most fingers within the 14.9 um latch-up reach*dummies = 0)}

test parameters-reach-huge {a count far past the reach fails at once} -body {
    check mos [list nf [string repeat 9 30] tap 0 dummies 0]
} -returnCodes error -match glob -result {*nf = 999999999999999999999999999999 is over its maximum 35*}

# -----------------------------------------------------------------------------
# Spiral values as given
# -----------------------------------------------------------------------------

test parameters-spiral-1 {an off-grid width is reported as given} -body {
    check spiral {width 10.001}
} -returnCodes error -match glob -result {crescent: spiral parameter width = 10.001 is off the 0.01 um grid}

test parameters-spiral-2 {a negative diameter is reported as given} -body {
    check spiral {diameter -200}
} -returnCodes error -match glob -result {crescent: spiral parameter diameter = -200 is under its minimum 68*}

test parameters-spiral-3 {a closed winding names the diameter given} -body {
    check spiral {turns 3 diameter 111.44 width 10 spacing 2}
} -returnCodes error -match glob -result {crescent: spiral parameter diameter = 111.44 closes the winding at 3 turns*19.995 um, under the 20.000 um*}

test parameters-spiral-4 {the smallest diameter that holds the via pad passes} {
    dict get [check spiral {turns 3 diameter 111.46 width 10 spacing 2}] diameter
} 111.46

cleanupTests
