# ----------------------------------------------------------------------
# fabiser_bilbo_1.cell.tcl   Characterisation view of the BILBO flip-flop
# ----------------------------------------------------------------------

pin D   input
pin SCI input
pin B1  input
pin B2  input
pin CLK input
pin Q   output

# Nodes M1 and M2 are the masters' true outputs (m1_n, m2_n), C1 is c1
# and S the slaves' copy of it (s1, s2), so Q = !S. Every row gives
# the settled state, since tools look each step up once.
statetable {D SCI B1 B2 CLK} {M1 M2 C1 S} {
    {L - H H L : - - - - : L L H N}
    {H - H H L : - - - - : H H L N}
    {- L L L L : - - - - : L H L N}
    {- H L L L : - - - - : L L H N}
    {L L H L L : - - - - : L H L N}
    {L H H L L : - - - - : L L H N}
    {H L H L L : - - - - : H H H N}
    {H H H L L : - - - - : H L L N}
    {L - L H L : - - - - : L L H N}
    {H - L H L : - - - - : L H N N}
    {- - H H H : L L - - : L L H H}
    {- - H H H : H H - - : H H L L}
    {- - H H H : L H L - : L H L L}
    {- - H H H : L H H - : L H H H}
    {- - H H H : H L L - : H L L L}
    {- - H H H : H L H - : H L H H}
    {- - H L H : L L - - : L L H H}
    {- - H L H : H H - - : H H H H}
    {- - H L H : L H - - : L H L L}
    {- - H L H : H L - - : H L L L}
    {- - L H H : - L - - : L L H H}
    {- - L H H : - H L - : L H L L}
    {- - L H H : - H H - : L H H H}
    {- - L L H : - L - - : L L H H}
    {- - L L H : - H - - : L H L L}
}
state_function Q !S

# nets that carry the nodes
probe m1 M1 -inverted
probe m2 M2 -inverted
probe c1 C1
probe s1 S
probe s2 S

# CLK to Q, and B2 and B1 to Q through C1 while the slaves are open
edge CLK Q rising
arc  B2  Q positive_unate -when "CLK&M1&M2"
arc  B2  Q negative_unate -when "CLK&!M1&M2"  -settle {3.0 40.0}
arc  B1  Q negative_unate -when "CLK&!B2&M2"  -settle {3.0 40.0}
arc  B1  Q positive_unate -when "CLK&!B2&!M2"
arc  B1  Q positive_unate -when "CLK&B2&!M2"

# Setup and hold of D in the BISER mode, and in the MISR mode over both
# levels of SCI; SCI in the scan mode, where D moves nothing; B1's
# release in the MISR mode with D = 1; B2 between the BISER and MISR
# modes with D = SCI = 0. A capture through N3 in the XNOR mode takes
# up to some 2 ns, hence the longer reach.
constraint D   CLK rising  -when "B1&B2"
constraint D   CLK rising  -when "B1&!B2"      -over SCI -reach 3.0
constraint SCI CLK rising  -when "!B1&!B2"     -scalar -reach 3.0
constraint B1  CLK rising  -when "D&!B2"       -scalar -reach 3.0 -edges rise
constraint B2  CLK rising  -when "B1&!D&!SCI"  -scalar -reach 3.0
pulse      CLK -data D -when "B1&B2"

# The reset's third step: B2 falls while CLK is high and both masters
# hold 1, so the slaves must take C1's XNOR before CLK falls. Unequal
# masters would move C1 through N3 alone, but B2 changes while CLK is
# high only in this step, so the when names both masters.
constraint B2  CLK falling -when "B1&M1&M2"    -scalar -reach 1.5 -edges fall

# input power, edges that leave Q where it is
power CLK {B1&B2&D&!SCI&Q}
power CLK {B1&B2&!D&!SCI&!Q}
power D   {!CLK&B1&B2&!SCI&!Q}
power D   {CLK&B1&B2&!SCI&!M1&!M2}
power SCI {CLK&!B1&!B2&!D&!M2}
power B1  {!CLK&D&!SCI&B2&!C1&!Q}
power B2  {CLK&B1&!D&!SCI&!M1&!M2}

# leakage, each mode with the clock low and high and both data levels
leakage {!CLK&!D&!SCI&B1&B2&!Q}
leakage {!CLK&D&!SCI&B1&B2&Q}
leakage {CLK&!D&!SCI&B1&B2&!M1&!M2}
leakage {CLK&D&!SCI&B1&B2&M1&M2}
leakage {!CLK&!D&!SCI&!B1&!B2&Q}
leakage {!CLK&!D&SCI&!B1&!B2&!Q}
leakage {CLK&!D&!SCI&!B1&!B2&!M1&M2}
leakage {CLK&!D&SCI&!B1&!B2&!M1&!M2}
leakage {!CLK&!D&!SCI&B1&!B2&Q}
leakage {!CLK&D&!SCI&B1&!B2&!Q}
leakage {CLK&!D&!SCI&B1&!B2&!M1&M2}
leakage {CLK&D&!SCI&B1&!B2&M1&M2}
leakage {!CLK&!D&!SCI&!B1&B2&!Q}
leakage {!CLK&D&!SCI&!B1&B2&!C1&Q}
leakage {CLK&!D&!SCI&!B1&B2&!M1&!M2}
leakage {CLK&D&!SCI&!B1&B2&!M1&M2&!C1}
