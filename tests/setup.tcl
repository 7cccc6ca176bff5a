# Common set-up of every test file.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set ::tests [file dirname [file normalize [info script]]]
set ::root [file dirname $::tests]
set ::cases [file join $::tests cases]
set ::fixtures [file join $::tests fixtures]
lappend auto_path [file join $::root src]
package require nisense

# A scratch folder of the test's own under build/.
proc scratch {name} {
    set path [file join $::root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}
