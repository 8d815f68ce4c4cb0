# ----------------------------------------------------------------------
# fabiser_biser_1.cell.tcl   Characterisation view of the BISER flip-flop
# ----------------------------------------------------------------------

pin D   input
pin CLK input
pin Q   output

# rising-edge flip-flop
ff IQ IQN CLK D
function Q IQ

# timing
edge       CLK Q rising
constraint D   CLK rising
pulse      CLK

# both masters must keep the captured value through the high phase,
# or a later upset of the other one reaches Q
probe m1
probe m2

# leakage, every clock level, data level and stored value
leakage {!CLK&!D&!Q}
leakage {!CLK&!D&Q}
leakage {!CLK&D&!Q}
leakage {!CLK&D&Q}
leakage {CLK&!D&!Q}
leakage {CLK&!D&Q}
leakage {CLK&D&!Q}
leakage {CLK&D&Q}
