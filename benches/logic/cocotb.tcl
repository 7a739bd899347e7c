# compile pll_control and run a cocotb module around it in Icarus

proc cocotb_config {args} {
    if {[catch {exec cocotb-config {*}$args} result]} {
        error "cocotb-config $args failed: $result"
    }
    return [string trim $result]
}

proc run_cocotb {root build_dir module log_name {extra_env {}}} {
    global env
    file mkdir $build_dir
    set image [file join $build_dir pll_control.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s pll_control [file join $root rtl pll_control.sv] 2>@1} message]} {
        error "compile failed: $message"
    }

    set saved [array get env]
    set env(TMPDIR) /tmp
    set env(COCOTB_TEST_MODULES) $module
    set env(COCOTB_TOPLEVEL) pll_control
    set env(TOPLEVEL_LANG) verilog
    set env(COCOTB_RESULTS_FILE) [file join $build_dir results.xml]
    set env(COCOTB_ANSI_OUTPUT) 0
    set env(COCOTB_RANDOM_SEED) 1
    set env(PYGPI_PYTHON_BIN) [cocotb_config --python-bin]
    set env(GPI_USERS) "[cocotb_config --libpython];[cocotb_config --pygpi-entry-point]"
    set env(PYTHONPATH) [expr {[info exists env(PYTHONPATH)] ? "$root:$env(PYTHONPATH)" : $root}]
    foreach {name value} $extra_env {set env($name) $value}

    set log [file join $build_dir $log_name]
    set status [catch {exec vvp -M [cocotb_config --lib-dir] -m [cocotb_config --lib-name vpi icarus] $image \
        > $log 2>@1} message]
    array unset env
    array set env $saved
    if {$status} {
        error "simulation failed: $message (log in $log)"
    }

    set file [open $log]
    set text [read $file]
    close $file
    return $text
}
