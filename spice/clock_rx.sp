* ==============================================================================
* clock_rx.sp    Forwarded word-clock pad, receiver and buffer
* ==============================================================================
.subckt clock_rx pad wclk_rx vdd vss
* pad and ESD
Cpad    pad vss {150f*cap_tx}

Xamp    pad clock vdd vss                                            rx_amp
Xbuf    clock wclk_rx vdd vss                                        clock_buf
.ends clock_rx
