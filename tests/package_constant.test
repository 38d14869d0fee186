# Reading a constant of the logic's package for the benches
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
set folder [file join $root build test package_constant]
file mkdir $folder

# Write a package file with the given lines and give its path
proc package_file {name lines} {
    global folder
    set path [file join $folder $name.sv]
    bench::write_text $path "package demo;\n[join $lines \n]\nendpackage\n"
    return $path
}

test sized-decimal {a sized decimal literal gives its value} -body {
    bench::package_constant [package_file sized {"  localparam logic \[7:0\] LIMIT = 8'd18;"}] LIMIT
} -result 18

test plain-decimal {a plain decimal gives its value} -body {
    bench::package_constant [package_file plain {"  localparam int LIMIT = 20;"}] LIMIT
} -result 20

test hexadecimal {a hexadecimal literal gives its value, not its digits} -body {
    bench::package_constant [package_file hex {"  localparam logic \[7:0\] LIMIT = 8'h12;"}] LIMIT
} -result 18

test binary {a binary literal gives its value} -body {
    bench::package_constant [package_file binary {"  localparam logic \[7:0\] LIMIT = 8'b0001_0010;"}] LIMIT
} -result 18

test other-names {a longer name and a comment that holds the name are not taken} -body {
    bench::package_constant [package_file others {"  localparam int OLD_LIMIT = 40;" "  // localparam int LIMIT = 30;" \
        "  localparam int LIMIT = 21;" "  localparam int LIMIT_HIGH = 50;"}] LIMIT
} -result 21

test missing {a name that the package does not define fails} -body {
    bench::package_constant [package_file missing {"  localparam int OTHER = 20;"}] LIMIT
} -returnCodes error -match glob -result {*defines LIMIT 0 times*}

test twice {a name defined twice fails} -body {
    bench::package_constant [package_file twice {"  localparam int LIMIT = 20;" "  localparam int LIMIT = 18;"}] LIMIT
} -returnCodes error -match glob -result {*defines LIMIT 2 times*}

test garbled {a value that is not a number fails} -body {
    bench::package_constant [package_file garbled {"  localparam logic \[7:0\] LIMIT = 8'd1x;"}] LIMIT
} -returnCodes error -match glob -result {*is not a number*}

test expression {an expression is not read as a number} -body {
    bench::package_constant [package_file expression {"  localparam int LIMIT = 2 * 9;"}] LIMIT
} -returnCodes error -match glob -result {*is not a number*}

test too-wide {a value wider than its literal's width fails} -body {
    bench::package_constant [package_file wide {"  localparam logic \[3:0\] LIMIT = 4'd18;"}] LIMIT
} -returnCodes error -match glob -result {*does not fit*}

test missing-file {a missing package file fails} -body {
    bench::package_constant [file join $folder none.sv] LIMIT
} -returnCodes error -match glob -result {cannot read *none.sv}

test product-threshold {the product's threshold out of reset is the register's reset value} -body {
    set value [bench::package_constant [file join $root rtl reicoil_pkg.sv] THRESHOLD_RESET]
    set regs [bench::read_text [file join $root rtl reicoil_regs.sv]]
    list [expr {$value >= 1 && $value <= 100}] [regexp {threshold\s*<=\s*THRESHOLD_RESET;} $regs]
} -result {1 1}

cleanupTests
