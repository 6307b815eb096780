source [file join $env(DIOBIQUAD_ROOT) tests cases generator_cases.tcl]

finish {
    set good {-name ca -origin {0 0} -w 6.28 -l 6.28 -rings 1 -dummy_net VSS
        -capacitors {{ca 2 TA VSS} {cb 4 TB LB} {cd 4 {DP DN}}}}

    check_generator diobiquad::capacitor_array capacitor_array_params $good {
        w_below_range       {-w 1.995}                              -w          {2 to 30}
        w_above_range       {-w 30.005}                             -w          {2 to 30}
        l_below_range       {-l 1.995}                              -l          {2 to 30}
        l_above_range       {-l 30.005}                             -l          {2 to 30}
        w_off_grid          {-w 6.282}                              -w          {0.005 um grid}
        w_garbled           {-w six}                                -w          {2 to 30}
        rings_below_range   {-rings -1}                             -rings      {0 to 2}
        rings_above_range   {-rings 3}                              -rings      {0 to 2}
        rings_garbled       {-rings 1.5}                            -rings      {0 to 2}
        origin_off_grid     {-origin {0 0.001}}                     -origin     {0.005 um grid}
        origin_garbled      {-origin {0}}                           -origin     {{x y}}
        name_garbled        {-name 1ca}                             -name       {letters, digits}
        dummy_net_garbled   {-dummy_net {V SS}}                     -dummy_net  {letters, digits}
        unknown_parameter   {-unit 6.28}                            -unit       {-capacitors}
        no_capacitors       {-capacitors {}}                        -capacitors {required}
        capacitors_garbled  {-capacitors "\{ca 2"}                  -capacitors {a Tcl list}
        flat_entry          {-capacitors {ca 3 TA VSS}}             -capacitors {"ca 3 TA VSS", a flat list, expected: a list of lists}
        flat_list           {-capacitors {ca 3 TA VSS cb 8 TB VSS}} -capacitors {"ca 3 TA VSS cb 8 TB VSS", a flat list, expected: a list of lists}
        odd_differential    {-capacitors {{cd 3 {DP DN}}}}          -capacitors {an even count}
        zero_count          {-capacitors {{ca 0 TA VSS}}}           -capacitors {1 to 400}
        count_above_range   {-capacitors {{ca 401 TA VSS}}}         -capacitors {1 to 400}
        count_garbled       {-capacitors {{ca two TA VSS}}}         -capacitors {1 to 400}
        repeated_name       {-capacitors {{ca 2 TA VSS} {ca 4 TB VSS}}} -capacitors {names used once}
        repeated_half_name  {-capacitors {{cdp 2 TA VSS} {cd 4 {DP DN}}}} -capacitors {names used once}
        short_entry         {-capacitors {{ca 2}}}                  -capacitors {{name count top lower}}
        long_entry          {-capacitors {{ca 2 TA VSS TB}}}        -capacitors {{name count top lower}}
        three_nets          {-capacitors {{cd 4 {DP DN DX}}}}       -capacitors {{name count top lower}}
        same_net            {-capacitors {{ca 2 TA TA}}}            -capacitors {two nets}
        net_garbled         {-capacitors {{ca 2 T-A VSS}}}          -capacitors {letters, digits}
        name_in_list_garbled {-capacitors {{c.a 2 TA VSS}}}         -capacitors {letters, digits}
        two_single_units    {-capacitors {{ca 1 TA VSS} {cb 1 TB VSS}}} -capacitors {at most one}
    } {DN DP LB TA TB VSS} 1

    # instances are the units, dummies included
    check_draws diobiquad::capacitor_array $good {
        no_rings            {-rings 0}
            {DN DP LB TA TB VSS} 15
        two_rings           {-rings 2}
            {DN DP LB TA TB VSS} 63
        own_dummy_net       {-dummy_net DUMMY}
            {DN DP DUMMY LB TA TB VSS} 35
        small_unit          {-w 2.0 -l 3.0}
            {DN DP LB TA TB VSS} 35
        odd_counts          {-capacitors {{ca 3 TA VSS} {cb 5 TB VSS} {cc 1 TC VSS} {cd 2 {DP DN}}}}
            {DN DP TA TB TC VSS} 35
        odd_beside_even     {-capacitors {{c1 3 T1 VSS} {c2 8 T2 VSS}}}
            {T1 T2 VSS} 35
    }

    # every group centred, except the one-unit halves of a differential
    # capacitor, which sit one site either side of the centre
    set groups [diobiquad::mim::groups test \
        {{ca 3 TA VSS} {cb 5 TB VSS} {cc 1 TC VSS} {cd 2 {DP DN}} {ce 6 {EP EN}} {cf 8 TF LF}}]
    set centroids [diobiquad::mim::centroids $groups 7 5]
    set off {}
    dict for {group centroid} $centroids {
        lassign $centroid count x y
        set expected {0 0}
        if {$group in {cdp cdn}} {set expected [dict get {cdp {-1 0} cdn {1 0}} $group]}
        if {abs($x - [lindex $expected 0]) > 1e-9 || abs($y - [lindex $expected 1]) > 1e-9} {
            lappend off $group $x $y
        }
    }
    report centroids [expr {$off eq "" && [dict size $centroids] == 8}] $off
}
