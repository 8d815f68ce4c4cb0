# ----------------------------------------------------------------------
# fabiser_celem_1.cell.tcl   Characterisation view of the C-element
# ----------------------------------------------------------------------

pin IN1 input
pin IN2 input
pin OUT output

# OUT follows !IN1 when the inputs agree and holds otherwise
statetable {IN1 IN2} IQ {
    {L L : - : H}
    {H H : - : L}
    {L H : - : N}
    {H L : - : N}
}
state_function OUT IQ

# arcs
arc IN1 OUT negative_unate
arc IN2 OUT negative_unate

# every input pair is legal
legal ""

# leakage, hold states with both stored values
leakage {!IN1&!IN2}
leakage {IN1&IN2}
leakage {!IN1&IN2&!OUT}
leakage {!IN1&IN2&OUT}
leakage {IN1&!IN2&!OUT}
leakage {IN1&!IN2&OUT}
