namespace eval char {
    # TABLE INDEX
    # slews in ns, loads in pF
    variable slews {0.02 0.05 0.12}
    variable loads {0.005 0.02 0.04}
    variable template delay_template

    # THRESHOLDS
    # shares of each pin's swing
    variable delay_share 0.5
    variable slew_lower_share 0.2
    variable slew_upper_share 0.8

    # LIBERTY UNITS
    variable units {time {1ns 1e-9} capacitive_load {1pf 1e-12} leakage_power {1uW 1e-6}}

    # TRANSIENT RUNS
    # The sign-off command lets ngspice take steps of about 100 ps; its
    # figures then scatter by about 1 ps around the converged ones. With one
    # point to a run, a longest step of 10 ps gave delays within 0.26 ps and
    # slews within 0.61 ps of a 1 ps step (the four cml_dlatch_p points at ss
    # that moved most); 5 ps halves that for 13% more time.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
    variable longest_step 10e-12
    variable lead 0.05e-9
    variable settle 2e-9
    # PMOS loads near the edge of saturation reach their low level with
    # about five times the rppd load's time constant (0.6 ns at 40 fF at
    # ss), so their delay runs are longer.
    variable settle_by_cell {cml_dlatch_p 3e-9 cml_dlatch_p_sleep 3e-9}
    variable settle_window 0.5e-9
    variable capacitance_slew 0.05
    # Every transient runs one step past its last measure, since ngspice
    # can read the stop time it printed as past its own last point (find
    # at 2.216661e-09 failed on a run to that time).
    variable run_past 1e-12

    # LIMITS
    # output drift over settle_window
    variable settled_share 0.01
    # first to last crossing
    variable crossing_spread 0.5e-12

    # BIAS PINS
    # Bias pins are read in AC at 1 GHz: below about 300 MHz the loop of
    # cml_bias makes its VBN look inductive, and no slower measure gives a
    # capacitance there.
    variable bias_frequency 1e9
    variable bias_least_volts 1e-6

    # CONSTRAINTS
    # slews of both pins, in ns
    variable constraint_slews {0.02 0.12}
    variable constraint_template constraint_template
    variable width_template width_template

    # A latch has its value when Q - Q_b lies on that value's side by share
    # of its swing at rest, from after seconds past the clock edge that
    # closes it to the end of the run. A new value (setup, pulse width) need
    # only be on its side, since the hold pair regenerates it; a held one
    # must keep half its swing, since an output that comes near its middle
    # has nearly been lost.
    variable criteria {
        setup {after 50e-12 share 0.0}
        hold {after 0.0 share 0.5}
        pulse {after 50e-12 share 0.0}
    }

    # bisection brackets {fails works}, in ns
    variable brackets {setup {0.0 0.16} hold {-0.1 0.1} pulse {0.02 0.22}}
    variable bisection_steps 6
    variable constraint_settle 1e-9

    # PATHS
    # written by signoff extract
    variable extracted build/extracted/%s.spice
    variable kit ihp-sg13g2
}
