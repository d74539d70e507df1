source [file join [file dirname [info script]] lib.tcl]
note "StrongARM with a boosted tail and latch supply, and a NOR latch that holds q through the reset"
note "The latch PMOS run from the boosted node, because a latch held within VDD takes microseconds to regenerate at ss_cold."
note "The reset devices take the boosted clock on their gates, so they stay off while an output sits above VDD."
foreach {name dir} {inp in inn in clk in q out vdd inout vss inout} {
    pin $name $dir
}

row "Booster"
inv clk clk_b 4 1 0.42
inv clk_b clk_kick 1 4 0.35
cap [cname] 10 10 boost clk_kick "five times the tail gate and latch load"
pmos [mname] pfet_01v8_lvt 1 0.75 vdd tail_gate boost boost "precharge, low leakage while boosted"
pmos [mname] pfet_01v8_lvt 1 0.5 tail_gate clk_b boost boost "well on the boosted node"
nmos [mname] nfet_01v8_lvt 1 0.5 tail_gate clk_b vss vss "tail off in reset"

row "StrongARM"
nmos [mname] nfet_01v8_lvt 4 0.5 tail tail_gate vss vss "gate at 2 VDD, so the pair sources sit near ground"
nmos [mname] nfet_01v8_lvt 8 0.5 drain_p inp tail vss "W=8, the winning output discharges through it at ss_cold"
nmos [mname] nfet_01v8_lvt 8 0.5 drain_n inn tail vss "W=8, the winning output discharges through it at ss_cold"
nmos [mname] nfet_01v8_lvt 2 0.5 out_p out_n drain_p vss "latch pair"
nmos [mname] nfet_01v8_lvt 2 0.5 out_n out_p drain_n vss "latch pair"

# The latch PMOS run from the boosted node, because at 0.45 V and 0 C a latch held
# within VDD regenerates in microseconds. The reset devices take the boosted clock on
# their gates so that they stay off while an output sits above VDD.
pmos [mname] pfet_01v8_lvt 1 0.75 out_p out_n boost boost "L=0.75: leaks little from the boosted node at ff_hot"
pmos [mname] pfet_01v8_lvt 1 0.75 out_n out_p boost boost "L=0.75: leaks little from the boosted node at ff_hot"
pmos [mname] pfet_01v8_lvt 0.42 0.5 out_p tail_gate vdd boost "reset, a whole phase to settle"
pmos [mname] pfet_01v8_lvt 0.42 0.5 out_n tail_gate vdd boost "reset, a whole phase to settle"
pmos [mname] pfet_01v8_lvt 0.42 0.5 drain_p tail_gate vdd boost "reset, a whole phase to settle"
pmos [mname] pfet_01v8_lvt 0.42 0.5 drain_n tail_gate vdd boost "reset, a whole phase to settle"

row "Latch"
inv out_p set 1 2 0.35
inv out_n reset 1 2 0.35

# Each NOR pulls down hard from its set or reset input and weakly from the feedback
# input, which keeps the load on q small.
nmos [mname] nfet_01v8_lvt 8 0.5 q reset vss vss "drives q low within the decision time at ss_cold"
nmos [mname] nfet_01v8_lvt 1 0.5 q q_b vss vss "holds q through the reset"
pmos [mname] pfet_01v8_lvt 2 0.35 q_stack q_b vdd vdd "pull-up stack"
pmos [mname] pfet_01v8_lvt 2 0.35 q reset q_stack vdd "pull-up stack"
nmos [mname] nfet_01v8_lvt 8 0.5 q_b set vss vss "mirror of the q side"
nmos [mname] nfet_01v8_lvt 1 0.5 q_b q vss vss "holds q_b through the reset"
pmos [mname] pfet_01v8_lvt 2 0.35 q_b_stack q vdd vdd "pull-up stack"
pmos [mname] pfet_01v8_lvt 2 0.35 q_b set q_b_stack vdd "pull-up stack"
