# Characterisation settings

namespace eval char {
    # Kit thresholds, in percent of VDD
    variable delay_pct 50
    variable slew_low_pct 20
    variable slew_high_pct 80

    # Index grid of the kit's _1 cells, ns and pF
    #
    # Every slice is drawn at the kit's _1 drive, so its tables use the same
    # seven slews and seven loads as sg13g2_xor2_1 and compare with them point
    # for point.
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Loads on a related output, pF: the third index of an arc whose delay
    # follows another output's load (functions.tcl, related). Taken from
    # the load index, so the tables reach the same largest load.
    variable related_loads {0.001 0.0234 0.0648 0.18 0.3}

    # Verilog specify point: second slew, second load
    variable specify_slew 0.0966
    variable specify_load 0.0234

    # Input edge and pin capacitance edge, ns
    variable pin_slew 0.0966

    # Time allowed per output edge: fixed part, ramps and load times this
    # resistance, which is above the weakest stack of a _1 slice at ss. The
    # fixed part covers the internal node of a DML slice, which rises through
    # a 0.30 um stack in up to 0.9 ns at ss with no load.
    variable settle_fixed_ns 2.0
    variable settle_ramps 1.5
    variable settle_kohm 80

    # Largest time step: a quarter of an estimate of the fastest output edge
    # at a load, a fixed part plus the load times a resistance. The estimate
    # is loose: the fastest edges at tt came out about 2.5 steps long in the
    # review's runs.
    variable edge_fixed_ns 0.04
    variable edge_kohm 8
    variable edge_steps 4

    # Integration method and tolerances of every run
    variable options ".option method=gear reltol=1e-4 trtol=0.1"

    # Parallel ngspice runs, one thread each
    variable workers 2

    # Kit model sections by process
    variable sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
}
