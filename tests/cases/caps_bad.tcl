# Bad ragcell::caps parameters: label, arguments, the error that must come back.
# Read by tests/caps.test in tclsh and by magic_caps.tcl inside Magic.

set caps_good {-name cell -w 10 -l 10 -counts {1 2 4} -common T}

set caps_bad {
    name             {-name 1cell -w 10 -l 10 -counts {1 2 4} -common T}
                     {*-name '1cell' is not a valid name*}
    w_text           {-name cell -w ten -l 10 -counts {1 2 4} -common T}
                     {*-w must be a number, got 'ten'*}
    w_small          {-name cell -w 0.995 -l 10 -counts {1 2 4} -common T}
                     {*-w = 0.995 is below the minimum 1.0*}
    w_large          {-name cell -w 30.005 -l 10 -counts {1 2 4} -common T}
                     {*-w = 30.005 is above the kit's largest MIM side 30.0*}
    w_grid           {-name cell -w 10.002 -l 10 -counts {1 2 4} -common T}
                     {*-w 10.002 must lie on the 0.005 um grid*}
    w_narrow         {-name cell -w 1.9 -l 10 -counts {2 2} -rows 2 -common T}
                     {*-w 1.9 is too narrow for the 3 metal2 buses that run under one column*}
    l_text           {-name cell -w 10 -l {} -counts {1 2 4} -common T}
                     {*-l must be a number, got ''*}
    l_small          {-name cell -w 10 -l 0.995 -counts {1 2 4} -common T}
                     {*-l = 0.995 is below the minimum 1.0*}
    l_large          {-name cell -w 10 -l 31 -counts {1 2 4} -common T}
                     {*-l = 31 is above the kit's largest MIM side 30.0*}
    l_grid           {-name cell -w 10 -l 9.999 -counts {1 2 4} -common T}
                     {*-l 9.999 must lie on the 0.005 um grid*}
    counts_empty     {-name cell -w 10 -l 10 -counts {} -common T}
                     {*-counts is empty*}
    counts_fraction  {-name cell -w 10 -l 10 -counts {1 2.5 4} -common T}
                     {*-counts {1 2.5 4} holds '2.5', which is not an integer*}
    counts_zero      {-name cell -w 10 -l 10 -counts {1 0 4} -common T}
                     {*-counts {1 0 4} holds 0 units; every terminal needs at least one*}
    counts_negative  {-name cell -w 10 -l 10 -counts {1 -2 4} -common T}
                     {*-counts {1 -2 4} holds -2*}
    counts_odd       {-name cell -w 10 -l 10 -counts {1 3} -common T}
                     {*-counts {1 3} cannot be placed common-centroid*}
    nets_count       {-name cell -w 10 -l 10 -counts {1 2 4} -nets {A B} -common T}
                     {*-nets {A B} must name one net for each of the 3 terminals*}
    nets_name        {-name cell -w 10 -l 10 -counts {1 2 4} -nets {A B 3C} -common T}
                     {*-nets '3C' is not a valid name*}
    nets_clash       {-name cell -w 10 -l 10 -counts {1 2 4} -nets {A B T} -common T}
                     {*the nets {A B T T VSS} of -nets, -common and -substrate must differ*}
    common_name      {-name cell -w 10 -l 10 -counts {1 2 4} -common {T 2}}
                     {*-common 'T 2' is not a valid name*}
    common_substrate {-name cell -w 10 -l 10 -counts {1 2 4} -common VSS}
                     {*-common may be -substrate only with -bottom common*}
    substrate_name   {-name cell -w 10 -l 10 -counts {1 2 4} -common T -substrate 0}
                     {*-substrate '0' is not a valid name*}
    bottom_value     {-name cell -w 10 -l 10 -counts {1 2 4} -common T -bottom top}
                     {*-bottom 'top' must be terminals or common*}
    bottom_several   {-name cell -w 10 -l 10 -counts {1 2 4} -common T -bottom common}
                     {*-bottom common takes one terminal, and -counts {1 2 4} has 3*}
    rows_fraction    {-name cell -w 10 -l 10 -counts {1 2 4} -common T -rows 1.5}
                     {*-rows must be an integer, got '1.5'*}
    rows_zero        {-name cell -w 10 -l 10 -counts {1 2 4} -common T -rows 0}
                     {*-rows = 0 is below 1*}
    rows_divide      {-name cell -w 10 -l 10 -counts {1 2 4} -common T -rows 2}
                     {*-rows 2 does not divide the 7 units of -counts {1 2 4}*}
    option_unknown   {-name cell -w 10 -l 10 -counts {1 2 4} -common T -colour red}
                     {*unknown option '-colour'*}
    option_missing   {-name cell -w 10 -l 10 -common T}
                     {*option -counts is required*}
    option_odd       {-name cell -w 10 -l 10 -counts {1 2 4} -common}
                     {*options must come in pairs*}
}
