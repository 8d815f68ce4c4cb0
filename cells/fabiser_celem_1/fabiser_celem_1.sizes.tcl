# ----------------------------------------------------------------------
# fabiser_celem_1.sizes.tcl   Design point of the C-element
# ----------------------------------------------------------------------
# Widths and lengths in um, one finger each.

set sizes {
    stack_p   {w 1.00 l 0.13}
    stack_n   {w 0.64 l 0.13}
    fwd_p     {w 0.30 l 0.13}
    fwd_n     {w 0.20 l 0.13}
    keep_p    {w 0.15 l 0.50}
    keep_n    {w 0.15 l 0.50}
}

# ----------------------------------------------------------------------
# Loop knobs            group     key  low   high
# ----------------------------------------------------------------------

set knobs {
    {stack_p  w  0.50  1.00}
    {stack_n  w  0.30  0.78}
    {fwd_p    w  0.15  0.60}
    {fwd_n    w  0.15  0.40}
    {keep_p   l  0.13  1.00}
    {keep_n   l  0.13  1.00}
}
