# Bring-up code

The bring-up code in firmware/ is plain C that also compiles as C++, and g++ builds it into a shared library (`make firmware` gives build/firmware/libhasvel.so, with -O2 -shared -fPIC). It touches the PLL only through the three callbacks in `struct hasvel_bus`, so the same code runs on the platform's bus driver and, in the cocotb benches, on the APB driver of the simulated controller.

| Callback | Does |
|---|---|
| read(context, address) | returns the register at address |
| write(context, address, value) | writes one byte |
| delay(context, microseconds) | waits, and is the only sense of time the code has |

## Start

`hasvel_start(bus, n, relock, timeout_us, status)` clears the sticky loss_of_lock bit, writes CTRL with enable, nsel = n - 12 and relock, and then polls STATUS once a microsecond until the loop reports lock or a band failure. The time-out is counted in those delays, not read from a clock. A new N written while the loop is enabled restarts the band search in the logic, so the code never disables the loop to change N.

band_fail is tested before locked because a failed search never attempts a lock, so the band error can't be hidden behind a time-out. The code returns as soon as STATUS shows the failure (5 trials of 125 cycles, about 12.5 us after the write).

| Result | Value | Meaning |
|---|---|---|
| HASVEL_OK | 0 | locked |
| HASVEL_ERROR_ARGUMENT | -1 | N outside 12 to 15 or a missing callback, no bus access made |
| HASVEL_ERROR_BAND | -2 | no band covers the target (band_fail, state 5) |
| HASVEL_ERROR_TIMEOUT | -3 | neither lock nor band_fail within the time-out |

`hasvel_wait_lock`, `hasvel_read_status`, `hasvel_clear_loss_of_lock` and `hasvel_stop` are the pieces that `hasvel_start` is made of, for software that watches the loop after start-up. `struct hasvel_status` holds the STATUS fields with BAND and TRIM.

## Register map

The map is the one in rtl/hasvel_regs.sv. tests/test_firmware.py compares the header's addresses and STATUS bit order against that file, so a change to either side fails the tests.

| Address | Register | Bits used here |
|---|---|---|
| 0x0 | CTRL | 0 enable, 2:1 nsel, 3 relock |
| 0x1 | STATUS | 0 locked, 1 loss_of_lock (write 1 to clear), 2 band_fail, 3 trim_limit, 7:4 state |
| 0x2 | BAND | 3:0 band |
| 0x3 | TRIM | 6:0 trim code |
