source [file join [file dirname [info script]] common.tcl]

set ::cases [file join $::casedir corner_rule]

proc case_libs {name} {
    return [cinaudit::signoff_corner_libs_file [file join $::cases $name]]
}

# signoff configuration reader

test corner-rule-toml-plain {the committed plain configuration gives ff its written library, and tt and ss none} -body {
    cinaudit::signoff_corner_libs_file [file join $::root signoff cinaudit-plain.toml]
} -result {ff build/lib/plain/ff/cinaudit.lib}

test corner-rule-toml-single-line {lib arrays on one line, among include, comments and other tables} -body {
    case_libs single_line.toml
} -result {tt build/lib/plain/tt/cinaudit.lib ss {build/lib/plain/ss/cinaudit.lib build/lib/plain/ss/extra#1.lib}}

test corner-rule-toml-multi-line {a lib array over several lines with comments, a corner with no lib, lib before name} -body {
    case_libs multi_line.toml
} -result {tt {build/lib/extracted/tt/cinaudit.lib build/lib/extracted/tt/other.lib} ss {} ff build/lib/extracted/ff/cinaudit.lib}

test corner-rule-toml-limits {the locked limits file: four corners, none with a lib} -body {
    cinaudit::signoff_corner_libs_file [file join $::root signoff cinaudit-plain.limits.toml]
} -result {tt {} ss {} ff {} ss_n40C {}}

test corner-rule-toml-strings {literal strings, escapes and an empty array} -body {
    cinaudit::signoff_corner_libs "\[\[corner\]\]\nname = 'tt'\nlib = \['a\\b', \"c\\\"d\", \"\\u0065\"\]\n\[\[ corner \]\]\nname = \"ss\"\nlib = \[\]\n" inline
} -result {tt {{a\b} c\"d e} ss {}}

test corner-rule-toml-no-name {a \[\[corner\]\] without name fails, naming its header line} -body {
    case_libs no_name.toml
} -returnCodes error -result "[file join $::cases no_name.toml]:5: \[\[corner\]\] has no name"

test corner-rule-toml-repeated-name {a corner name on two tables fails, naming both lines} -body {
    case_libs repeated_name.toml
} -returnCodes error -result "[file join $::cases repeated_name.toml]:6: corner tt repeats line 2"

test corner-rule-toml-unterminated-array {a lib array with no closing bracket fails at its first line, not swallowing the next corner} -body {
    case_libs unterminated_array.toml
} -returnCodes error -result "[file join $::cases unterminated_array.toml]:3: unterminated array: lib = \["

test corner-rule-toml-unterminated-array-at-end {a lib array open at the end of the text fails} -body {
    cinaudit::signoff_corner_libs "\[\[corner\]\]\nname = \"tt\"\nlib = \[\"a\",\n  \"b\"\n" inline
} -returnCodes error -result "inline:3: unterminated array: lib = \[\"a\","

test corner-rule-toml-unterminated-string {a lib string with no closing quote fails} -body {
    case_libs unterminated_string.toml
} -returnCodes error -result "[file join $::cases unterminated_string.toml]:3: unterminated string: lib = \[\"build/lib/plain/tt/cinaudit.lib\]"

test corner-rule-toml-lib-not-string {a bare lib value fails, naming its own line} -body {
    case_libs lib_not_string.toml
} -returnCodes error -result "[file join $::cases lib_not_string.toml]:5: lib value build/lib/plain/tt/other.lib is not a quoted string:   build/lib/plain/tt/other.lib,"

test corner-rule-toml-not-key-value {a line of a \[\[corner\]\] that is not key = value fails} -body {
    case_libs not_key_value.toml
} -returnCodes error -result "[file join $::cases not_key_value.toml]:3: cannot read the line as key = value: lib: \[\"build/lib/plain/tt/cinaudit.lib\"\]"

test corner-rule-toml-garbled-inline {each further garbled corner fails with its message} -body {
    set out {}
    foreach text {
        "\[\[corner\]\]\nname = \"tt\"\nlib = \"build/lib/plain/tt/cinaudit.lib\""
        "\[\[corner\]\]\nname = tt"
        "\[\[corner\]\]\nname = \"tt\"\nlib = \[\"a\" \"b\"\]"
        "\[\[corner\]\]\nname = \"tt\"\nlib = \[\"a\",,\"b\"\]"
        "\[\[corner\]\]\nname = \"tt\"\nlib = \[\[\"a\"\]\]"
        "\[\[corner\]\]\nname = \"tt\"\nlib = \[\"a\"\] \"b\""
        "\[\[corner\]\]\nname = \"tt\"\nlib = \[\"a\"\}"
        "\[\[corner\]\]\nname = \"tt\"\nlib ="
        "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\""
        "\[\[corner\]\nname = \"tt\""
        "\[\[corner\]\]\nname = \"t\\qt\""
    } {
        catch {cinaudit::signoff_corner_libs $text inline} m
        lappend out $m
    }
    join $out \n
} -result [join {
    {inline:3: lib is not an array of quoted strings: lib = "build/lib/plain/tt/cinaudit.lib"}
    {inline:2: name is not a quoted string: name = tt}
    {inline:3: lib values need a comma between them: lib = ["a" "b"]}
    {inline:3: lib has an empty value: lib = ["a",,"b"]}
    {inline:3: lib value [ is not a quoted string: lib = [["a"]]}
    {inline:3: text after the value: lib = ["a"] "b"}
    "inline:3: unbalanced \}: lib = \[\"a\"\}"
    {inline:3: no value: lib =}
    {inline:3: key name repeats line 2 in this [[corner]]}
    {inline:1: cannot read the table header: [[corner]}
    {inline:2: bad escape \q in string: name = "t\qt"}
} \n]

test corner-rule-toml-missing-file {a missing configuration fails, naming it} -body {
    case_libs nofile.toml
} -returnCodes error -result "no signoff configuration [file join $::cases nofile.toml]"

# rule

# tt written, ss and ff left out by gate 1, every row and lib in place
proc good_status {} {
    return {tt {written 0.1834} ss {left_out 0.2887} ff {left_out 0.3012}}
}
proc good_pending {} {
    return {
        cinaudit-plain:liberty:ss/present {ss_100C_1v60 left out by gate 1: |e| median 28.87% against 25%}
        cinaudit-plain:liberty:ff/present {ff_n40C_1v95 left out by gate 1: |e| median 30.12% against 25%}
        brief:corner/ss {ss_100C_1v60 not characterised yet}
    }
}
proc good_libs {} {
    return {tt build/lib/plain/tt/cinaudit.lib ss {} ff {}}
}

test corner-rule-good {one written and two left-out corners, each in place, give no problem} -body {
    cinaudit::corner_rule_problems plain [good_status] [good_pending] [good_libs]
} -result {}

test corner-rule-written-pending {a written corner still standing in signoff/pending fails alone} -body {
    set pending [good_pending]
    dict set pending cinaudit-plain:liberty:tt/present {tt_025C_1v80 not characterised yet: no lib}
    cinaudit::corner_rule_problems plain [good_status] $pending [good_libs]
} -result [list {tt (plain netlist) is written but cinaudit-plain:liberty:tt/present stands in signoff/pending: remove the row}]

test corner-rule-written-no-lib {a written corner with no lib in the configuration fails alone, with an empty list or no table} -body {
    set out {}
    foreach libs [list [dict replace [good_libs] tt {}] [dict remove [good_libs] tt]] {
        lappend out {*}[cinaudit::corner_rule_problems plain [good_status] [good_pending] $libs]
    }
    join $out \n
} -result [join [lrepeat 2 {tt (plain netlist) is written but its [[corner]] in signoff/cinaudit-plain.toml has no lib: give it lib = ["build/lib/plain/tt/cinaudit.lib"]}] \n]

test corner-rule-written-other-lib {a written corner whose lib is another corner's fails} -body {
    cinaudit::corner_rule_problems plain [good_status] [good_pending] \
        [dict replace [good_libs] tt {build/lib/plain/ss/cinaudit.lib build/lib/extracted/tt/cinaudit.lib}]
} -result [list {tt (plain netlist) is written but its lib in signoff/cinaudit-plain.toml does not hold build/lib/plain/tt/cinaudit.lib: build/lib/plain/ss/cinaudit.lib, build/lib/extracted/tt/cinaudit.lib}]

test corner-rule-left-out-not-pending {a left-out corner not standing in signoff/pending fails alone, giving the median to quote} -body {
    cinaudit::corner_rule_problems plain [good_status] \
        [dict remove [good_pending] cinaudit-plain:liberty:ss/present] [good_libs]
} -result [list {ss (plain netlist) is left out by gate 1 but cinaudit-plain:liberty:ss/present does not stand in signoff/pending: list it with the median 28.87%}]

test corner-rule-left-out-no-median {a left-out corner's row without its median as printed fails, and so do one decimal and a longer number} -body {
    set out {}
    foreach reason {
        {ss_100C_1v60 not characterised yet: no lib}
        {ss_100C_1v60 left out by gate 1: |e| median 28.9% against 25%}
        {ss_100C_1v60 left out by gate 1: |e| median 128.87% against 25%}
        {ss_100C_1v60 left out by gate 1: |e| median 28.87 against 25%}
    } {
        set pending [dict replace [good_pending] cinaudit-plain:liberty:ss/present $reason]
        lappend out {*}[cinaudit::corner_rule_problems plain [good_status] $pending [good_libs]]
    }
    join $out \n
} -result [join {
    {ss (plain netlist) is left out by gate 1 but the row cinaudit-plain:liberty:ss/present in signoff/pending does not quote the median 28.87%: ss_100C_1v60 not characterised yet: no lib}
    {ss (plain netlist) is left out by gate 1 but the row cinaudit-plain:liberty:ss/present in signoff/pending does not quote the median 28.87%: ss_100C_1v60 left out by gate 1: |e| median 28.9% against 25%}
    {ss (plain netlist) is left out by gate 1 but the row cinaudit-plain:liberty:ss/present in signoff/pending does not quote the median 28.87%: ss_100C_1v60 left out by gate 1: |e| median 128.87% against 25%}
    {ss (plain netlist) is left out by gate 1 but the row cinaudit-plain:liberty:ss/present in signoff/pending does not quote the median 28.87%: ss_100C_1v60 left out by gate 1: |e| median 28.87 against 25%}
} \n]

test corner-rule-left-out-with-lib {a left-out corner with a lib in the configuration fails} -body {
    cinaudit::corner_rule_problems plain [good_status] [good_pending] \
        [dict replace [good_libs] ff build/lib/plain/ff/cinaudit.lib]
} -result [list {ff (plain netlist) is left out by gate 1 but its [[corner]] in signoff/cinaudit-plain.toml has a lib: remove build/lib/plain/ff/cinaudit.lib}]

test corner-rule-format-rounding {Tcl's format %.2f prints 0.28874 as 28.87% and 0.28875 as 28.88%} -body {
    list [format %.2f%% [expr {100 * 0.28874}]] [format %.2f%% [expr {100 * 0.28875}]]
} -result {28.87% 28.88%}

# whether the row quoting pct passes for a left-out ss of that median
proc quotes_ok {median pct} {
    set status [dict replace [good_status] ss [list left_out $median]]
    set pending [dict replace [good_pending] cinaudit-plain:liberty:ss/present "ss_100C_1v60 |e| median $pct"]
    return [expr {![llength [cinaudit::corner_rule_problems plain $status $pending [good_libs]]]}]
}

test corner-rule-median-rounding {the row must quote the median as format prints it, on both sides of the rounding} -body {
    list [quotes_ok 0.28874 28.87%] [quotes_ok 0.28874 28.88%] \
        [quotes_ok 0.28875 28.88%] [quotes_ok 0.28875 28.87%]
} -result {1 0 1 0}

test corner-rule-extracted {the extracted netlist's rule names its own key, configuration and lib} -body {
    set status {tt {written 0.0612} ss {left_out 0.1210}}
    cinaudit::corner_rule_problems extracted $status {} {ss build/lib/extracted/ss/cinaudit.lib}
} -result [list \
    {tt (extracted netlist) is written but its [[corner]] in signoff/cinaudit-extracted.toml has no lib: give it lib = ["build/lib/extracted/tt/cinaudit.lib"]} \
    {ss (extracted netlist) is left out by gate 1 but cinaudit-extracted:liberty:ss/present does not stand in signoff/pending: list it with the median 12.10%} \
    {ss (extracted netlist) is left out by gate 1 but its [[corner]] in signoff/cinaudit-extracted.toml has a lib: remove build/lib/extracted/ss/cinaudit.lib}]

test corner-rule-bad-status {a status other than written or left_out is an error} -body {
    cinaudit::corner_rule_problems plain [dict replace [good_status] ss {pending 0.2887}] [good_pending] [good_libs]
} -returnCodes error -result {corner rule: ss (plain): status 'pending' is neither written nor left_out}

test corner-rule-status-shape {a status that is not two words is an error} -body {
    cinaudit::corner_rule_problems plain [dict replace [good_status] ss left_out] [good_pending] [good_libs]
} -returnCodes error -result {corner rule: ss (plain): status 'left_out' is not {written|left_out MEDIAN}}

test corner-rule-bad-median {a median that is not a number or is below zero is an error} -body {
    set out {}
    foreach median {n/a 28.87% 0x10 NaN Inf -0.1 {{}}} {
        catch {cinaudit::corner_rule_problems plain [dict replace [good_status] ss [list left_out {*}$median]] \
            [good_pending] [good_libs]} m
        lappend out $m
    }
    join $out \n
} -result [join {
    {corner rule: ss (plain): median 'n/a' is not a number}
    {corner rule: ss (plain): median '28.87%' is not a number}
    {corner rule: ss (plain): median '0x10' is not a number}
    {corner rule: ss (plain): median 'NaN' is not a number}
    {corner rule: ss (plain): median 'Inf' is not a number}
    {corner rule: ss (plain): median '-0.1' is below zero}
    {corner rule: ss (plain): median '' is not a number}
} \n]

test corner-rule-bad-netlist {a netlist other than plain or extracted is an error} -body {
    cinaudit::corner_rule_problems nonet [good_status] [good_pending] [good_libs]
} -returnCodes error -result {corner rule: no netlist 'nonet' (plain or extracted)}

cleanupTests
