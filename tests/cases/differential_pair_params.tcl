source [file join $env(DIOBIQUAD_ROOT) tests cases generator_cases.tcl]

finish {
    check_generator diobiquad::differential_pair differential_pair_params \
        {-name dp -origin {0 0} -w 1.0 -l 4.0 -fingers 2 -load_type nfet
         -load_w 1.0 -load_l 4.0 -load_fingers 2 -load_wiring diodes -isolation true} {
        odd_fingers         {-fingers 3}          -fingers      {1, 2, 4, 6, 8}
        no_fingers          {-fingers 0}          -fingers      {1, 2, 4, 6, 8}
        nine_fingers        {-fingers 9}          -fingers      {1, 2, 4, 6, 8}
        ten_fingers         {-fingers 10}         -fingers      {1, 2, 4, 6, 8}
        odd_load_fingers    {-load_fingers 5}     -load_fingers {1, 2, 4, 6, 8}
        no_load_fingers     {-load_fingers 0}     -load_fingers {1, 2, 4, 6, 8}
        nine_load_fingers   {-load_fingers 9}     -load_fingers {1, 2, 4, 6, 8}
        ten_load_fingers    {-load_fingers 10}    -load_fingers {1, 2, 4, 6, 8}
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

    # instances are the segments of pair and loads together
    check_draws diobiquad::differential_pair \
        {-name dp -origin {0 0} -w 1.0 -l 4.0 -fingers 2 -load_type nfet
         -load_w 1.0 -load_l 4.0 -load_fingers 2 -load_wiring diodes -isolation true} {
        one_finger          {-fingers 1}
            {da db ga gb tail vdd} 6
        one_load_finger     {-load_fingers 1}
            {da db ga gb tail vdd} 6
        buffer_pair         {-w 0.8 -l 9.0 -fingers 1 -load_w 0.8 -load_l 9.0 -load_fingers 1}
            {da db ga gb tail vdd} 4
        one_finger_mirror   {-fingers 1 -load_type pfet -load_fingers 1 -load_wiring mirror -isolation false}
            {da db ga gb tail vdd vss} 4
    }
}
