# ----------------------------------------------------------------------
# fabiser_rcelem_1.sizes.tcl   Design point of the reconfigurable C-element
# ----------------------------------------------------------------------
# Widths and lengths in um, one finger each.

set sizes {
    stack_p   {w 1.00 l 0.13}
    tg_n      {w 0.50 l 0.13}
    tg_p      {w 0.80 l 0.13}
    inv_p     {w 1.00 l 0.13}
    inv_n     {w 0.64 l 0.13}
    pull_n    {w 0.15 l 2.50}
    fwd_p     {w 0.30 l 0.13}
    fwd_n     {w 0.20 l 0.13}
    gate_p    {w 0.30 l 0.13}
    keep_p    {w 0.15 l 0.50}
    keep_n    {w 0.15 l 1.00}
}

# ----------------------------------------------------------------------
# Loop knobs            group     key  low   high
# ----------------------------------------------------------------------

set knobs {
    {stack_p  w  0.70  1.00}
    {tg_n     w  0.30  0.60}
    {tg_p     w  0.50  0.90}
    {inv_p    w  0.70  1.00}
    {inv_n    w  0.40  0.70}
    {pull_n   l  1.50  3.00}
    {fwd_p    w  0.20  0.40}
    {fwd_n    w  0.15  0.30}
    {keep_p   l  0.30  0.80}
    {keep_n   l  0.50  1.50}
}
