* ==============================================================================
* clock_tx.sp    Forwarded word-clock driver and pad
* ==============================================================================
.subckt clock_tx wclk pad vdd vss
Xdrv    wclk pad vdd vss                                             tx_drv

* pad and ESD
Cpad    pad vss {150f*cap_tx}
.ends clock_tx
