* ==============================================================================
* driver.sp    Line driver block
* ==============================================================================
.subckt driver in pad vdd vss
Xdrive in pad vdd vss tx_drv
.ends driver
