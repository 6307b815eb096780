source [file join $env(DIOBIQUAD_ROOT) tests cases generator_cases.tcl]

finish {
    check_generator diobiquad::transmission_gate transmission_gate_params \
        {-name tg -origin {0 0} -w 1.0 -l 0.5 -fingers 1 -wiring switch} {
        w_below_range   {-w 0.41}      -w       {0.42 to 20}
        w_above_range   {-w 20.005}    -w       {0.42 to 20}
        l_below_range   {-l 0.495}     -l       {0.5 to 20}
        no_fingers      {-fingers 0}   -fingers {1 to 8}
        nine_fingers    {-fingers 9}   -fingers {1 to 8}
        unknown_wiring  {-wiring nand} -wiring  {switch, inverter}
        w_not_a_number  {-w abc}       -w       {0.42 to 20}
        unknown_name    {-width 1.0}   -width   {-wiring}
        w_off_grid      {-w 0.4213}    -w       {0.005 um grid}
    } {a b gn gp vdd vss} 2
}
