* ==============================================================================
* receiver.sp    Line receiver block
* ==============================================================================
.subckt receiver pad out vdd vss
Xamp pad out vdd vss rx_amp
.ends receiver
