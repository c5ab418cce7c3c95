package require tcltest
set build [file join [pwd] build tests]
file mkdir $build
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $build
exit [tcltest::runAllTests]
