source [file join $env(DIOBIQUAD_ROOT) tests cases generator_cases.tcl]

finish {
    check_generator diobiquad::differential_pair differential_pair_params \
        {-name dp -origin {0 0} -w 1.0 -l 4.0 -fingers 2 -load_type nfet
         -load_w 1.0 -load_l 4.0 -load_fingers 2 -load_wiring diodes -isolation true} {
        odd_fingers         {-fingers 3}          -fingers      {even values from 2 to 8}
        no_fingers          {-fingers 0}          -fingers      {2 to 8}
        ten_fingers         {-fingers 10}         -fingers      {2 to 8}
        odd_load_fingers    {-load_fingers 5}     -load_fingers {even values from 2 to 8}
        w_below_range       {-w 0.41}             -w            {0.42 to 20}
        l_below_range       {-l 0.495}            -l            {0.5 to 20}
        load_l_above_range  {-load_l 20.01}       -load_l       {0.5 to 20}
        nfet_mirror         {-load_wiring mirror} -load_wiring  {with -load_type nfet: diodes}
        nfet_open           {-isolation false}    -isolation    {with -load_type nfet: true}
        isolation_maybe     {-isolation maybe}    -isolation    {true, false}
        unknown_load_type   {-load_type pnp}      -load_type    {nfet, pfet}
        unknown_name        {-width 1.0}          -width        {-load_wiring}
        w_off_grid          {-w 1.0025}           -w            {0.005 um grid}
        w_off_pitch         {-w 1.005}            -w            {multiples of 0.01 um}
        origin_off_grid     {-origin {0 0.001}}   -origin       {0.005 um grid}
    } {da db ga gb tail vdd} 1
}
