# ----------------------------------------------------------------------
# fabiser_rcelem_1.cell.tcl   Characterisation view of the reconfigurable C-element
# ----------------------------------------------------------------------

pin IN1   input
pin IN1_N input
pin IN2   input
pin IN2_N input
pin B2    input
pin OUT   output

# C-element while B2 = 1, XNOR while B2 = 0
statetable {IN1 IN1_N IN2 IN2_N B2} IQ {
    {L H L H - : - : H}
    {H L H L H : - : L}
    {H L H L L : - : H}
    {L H H L H : - : N}
    {H L L H H : - : N}
    {L H H L L : - : L}
    {H L L H L : - : L}
}
state_function OUT IQ

# each input and its complement switch together
legal "(IN1 ^ IN1_N) & (IN2 ^ IN2_N)"

# two latch inputs of the BILBO flip-flop
option loads           {0.001 0.002 0.005 0.01 0.02}
option max_capacitance 0.02

# N3 alone pulls OUT down in XNOR mode, which takes up to some 10 ns
option settle          {8.0 300.0}

# arcs, split by mode and by the other input
arc IN1   OUT negative_unate -when "B2&IN2"
arc IN1   OUT negative_unate -when "B2&!IN2"
arc IN1   OUT positive_unate -when "!B2&IN2"
arc IN1   OUT negative_unate -when "!B2&!IN2"
arc IN1_N OUT positive_unate -when "B2&IN2"
arc IN1_N OUT positive_unate -when "B2&!IN2"
arc IN1_N OUT negative_unate -when "!B2&IN2"
arc IN1_N OUT positive_unate -when "!B2&!IN2"
arc IN2   OUT negative_unate -when "B2&IN1"
arc IN2   OUT negative_unate -when "B2&!IN1"
arc IN2   OUT positive_unate -when "!B2&IN1"
arc IN2   OUT negative_unate -when "!B2&!IN1"
arc IN2_N OUT positive_unate -when "B2&IN1"
arc IN2_N OUT positive_unate -when "B2&!IN1"
arc IN2_N OUT negative_unate -when "!B2&IN1"
arc IN2_N OUT positive_unate -when "!B2&!IN1"
arc B2    OUT negative_unate -when "IN1&IN2"
arc B2    OUT positive_unate -when "IN1&!IN2"
arc B2    OUT positive_unate -when "!IN1&IN2"

# leakage, every stable state of both modes
leakage {!IN1&IN1_N&!IN2&IN2_N&B2}
leakage {IN1&!IN1_N&IN2&!IN2_N&B2}
leakage {!IN1&IN1_N&IN2&!IN2_N&B2&!OUT}
leakage {!IN1&IN1_N&IN2&!IN2_N&B2&OUT}
leakage {IN1&!IN1_N&!IN2&IN2_N&B2&!OUT}
leakage {IN1&!IN1_N&!IN2&IN2_N&B2&OUT}
leakage {!IN1&IN1_N&!IN2&IN2_N&!B2}
leakage {IN1&!IN1_N&IN2&!IN2_N&!B2}
leakage {!IN1&IN1_N&IN2&!IN2_N&!B2}
leakage {IN1&!IN1_N&!IN2&IN2_N&!B2}
