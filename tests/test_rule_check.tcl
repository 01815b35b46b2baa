# Rule check tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts rule_check.tcl]
set cases [file join $root build rule_cases]

# Write the case files
if {[catch {exec [info nameofexecutable] [file join $root tests cases make_rule_cases.tcl] $cases} message]} {
    puts "FAIL make_rule_cases: $message"
    puts "test_rule_check: 0 passed, 1 failed"
    exit 1
}
set passed 0
set failed 0

proc report {name problem} {
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        incr ::failed
    }
}

# Run the script on case files and return its exit code and stdout
proc run {files} {
    set code 0
    set paths [lmap file $files {file join $::cases $file}]
    if {[catch {exec [info nameofexecutable] $::script {*}$paths 2>@1} out options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {error $out}
        set code $status
        regsub {\n?child process exited abnormally$} $out "" out
    }
    list $code $out
}

# Check the exit code, the closing line and one rule's worst figure to 1%
# (or "none" where no shape falls under the rule)
proc expect {name file rule worst code} {
    lassign [run [list $file]] got out
    if {$got != $code} {return [report $name "exit code $got, wanted $code: $out"]}
    if {![regexp {rule_check: (\d+) cells, (\d+) violations$} [string trim $out] -> cells violations]} {
        return [report $name "no closing line: $out"]
    }
    if {$cells != 1 || ($violations > 0) != $code} {
        return [report $name "closing line says $cells cells, $violations violations"]
    }
    if {$worst eq "none"} {
        if {![regexp -line "^top $rule none " $out]} {return [report $name "no '$rule none' line: $out"]}
        return [report $name ""]
    }
    if {![regexp -line "^top [string map {. \\.} $rule] worst (\\S+) um" $out -> measured]} {
        return [report $name "no worst figure for $rule: $out"]
    }
    if {abs($measured - $worst) > 0.01 * $worst} {
        return [report $name "$rule worst $measured um, wanted $worst um"]
    }
    report $name ""
}

# Require exit 1 and a cannot-read line
proc refuse {name file} {
    lassign [run [list $file]] code out
    if {$code != 1} {return [report $name "exit code $code, wanted 1: $out"]}
    if {![regexp {cannot read} $out]} {return [report $name "no 'cannot read' line: $out"]}
    report $name ""
}

# test LU.b around its bound, in both orders and through a placement
expect lub_19 rule_lub_19.gds LU.b 19.0 0
expect lub_21 rule_lub_21.gds LU.b 21.0 1
expect lub_two_ab rule_lub_two_ab.gds LU.b 21.5 1
expect lub_two_ba rule_lub_two_ba.gds LU.b 21.5 1
expect lub_placed rule_lub_placed.gds LU.b 19.0 0

# test every spacing rule 10 nm under and over its limit
foreach {name rule space} {
    m1e M1.e 0.22 m1f M1.f 0.6 m2e M2.e 0.24 m2f M2.f 0.6 m3e M3.e 0.24 m3f M3.f 0.6
    m4e M4.e 0.24 m4f M4.f 0.6 m5e M5.e 0.24 m5f M5.f 0.6 tm2br TM2.bR 5.0
} {
    expect ${name}_under rule_${name}_under.gds $rule [expr {$space - 0.01}] 1
    expect ${name}_over rule_${name}_over.gds $rule [expr {$space + 0.01}] 0
}

# test the run and width conditions, both orders and an array placement
expect m2_short_run rule_m2_short_run.gds M2.e none 0
expect m2_narrow rule_m2_narrow.gds M2.e none 0
expect m2_two_ab rule_m2_two_ab.gds M2.e 0.20 1
expect m2_two_ba rule_m2_two_ba.gds M2.e 0.20 1
expect m3_array rule_m3_array.gds M3.e 0.20 1

# test files that cannot be read
refuse empty rule_empty.gds
refuse garbled rule_garbled.gds
refuse missing rule_missing.gds

# test two files in one run
lassign [run {rule_lub_19.gds rule_m2e_under.gds}] code out
if {$code == 1 && [regexp {rule_check: 2 cells, 1 violations$} [string trim $out]]} {
    report two_files ""
} else {
    report two_files "exit code $code: $out"
}

puts "test_rule_check: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
