# ----------------------------------------------------------------------
# fabiser_bilbo_1.sizes.tcl   Design point of the BILBO flip-flop
# ----------------------------------------------------------------------
# Widths and lengths in um, one finger each.

set sizes {
    clk_p        {w 0.80 l 0.13}
    clk_n        {w 0.55 l 0.13}
    in_p         {w 0.70 l 0.13}
    in_n         {w 0.50 l 0.13}
    fwd_p        {w 0.30 l 0.13}
    fwd_n        {w 0.20 l 0.13}
    mfwd_p       {w 0.70 l 0.13}
    mfwd_n       {w 0.50 l 0.13}
    fb_p         {w 0.15 l 0.13}
    fb_n         {w 0.15 l 0.13}
    rst_p        {w 0.50 l 0.13}
    rst_n        {w 0.70 l 0.13}
    scan_p       {w 0.30 l 0.13}
    scan_n       {w 0.20 l 0.13}
    mux_p        {w 0.50 l 0.13}
    mux_n        {w 0.40 l 0.13}
    c1_stack_p   {w 1.00 l 0.13}
    c1_tg_n      {w 0.50 l 0.13}
    c1_tg_p      {w 0.80 l 0.13}
    c1_inv_p     {w 1.00 l 0.13}
    c1_inv_n     {w 0.64 l 0.13}
    c1_pull_n    {w 0.15 l 2.50}
    c1_fwd_p     {w 0.80 l 0.13}
    c1_fwd_n     {w 0.55 l 0.13}
    c1_gate_p    {w 0.30 l 0.13}
    c1_keep_p    {w 0.15 l 0.50}
    c1_keep_n    {w 0.15 l 1.00}
    c2_p         {w 1.00 l 0.13}
    c2_n         {w 0.64 l 0.13}
    kfwd_p       {w 0.30 l 0.13}
    kfwd_n       {w 0.20 l 0.13}
    keep_p       {w 0.15 l 1.00}
    keep_n       {w 0.15 l 1.00}
}

# ----------------------------------------------------------------------
# Loop knobs            group       key  low   high
# ----------------------------------------------------------------------

set knobs {
    {clk_p       w  0.30  0.80}
    {clk_n       w  0.20  0.60}
    {in_p        w  0.30  0.70}
    {in_n        w  0.20  0.50}
    {mfwd_p      w  0.30  0.80}
    {mfwd_n      w  0.20  0.55}
    {c1_fwd_p    w  0.30  0.80}
    {c1_fwd_n    w  0.20  0.70}
    {rst_p       w  0.30  0.70}
    {rst_n       w  0.40  0.78}
    {mux_p       w  0.30  0.60}
    {mux_n       w  0.20  0.40}
    {c1_stack_p  w  0.70  1.00}
    {c1_tg_n     w  0.30  0.60}
    {c1_tg_p     w  0.50  0.90}
    {c1_pull_n   l  1.50  3.00}
    {c2_p        w  0.60  1.00}
    {c2_n        w  0.40  0.78}
    {keep_p      l  0.13  1.00}
    {keep_n      l  0.13  1.00}
    {fb_p        l  0.13  0.30}
    {fb_n        l  0.13  0.30}
}
