# Timing of the routed sequencer at slow, typical and fast, with the flow's parasitics and our SDC
foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC SLOW_LIB TYPICAL_LIB FAST_LIB} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts stderr "timing: $name is not set or not readable"
        exit 1
    }
}

define_corners slow typical fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner typical $env(TYPICAL_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_db $env(FLOW_ODB)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow typical fast} {
    read_spef -corner $corner $env(FLOW_SPEF)
}

check_setup -verbose

# worst path of each group, setup and recovery as max, hold and removal as min
foreach corner {slow typical fast} {
    puts "corner $corner"
    report_checks -path_delay min_max -scenes $corner -digits 4 -format full
}

# clock-to-output of every enable, latest and earliest
foreach corner {slow typical fast} {
    puts "corner $corner"
    foreach port [lsort [lmap object [get_ports en_*] {get_full_name $object}]] {
        report_checks -to [get_ports $port] -path_delay min_max -scenes $corner -digits 4 -format full
    }
}
