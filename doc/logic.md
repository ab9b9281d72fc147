# Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, with pll_logic as its top.
It runs on REF (250 MHz) and has two small fast domains: the fb domain (ring / N, 250 MHz in
lock) and the clk4 domain (ring / 4, at most 1.5 GHz at the searched code). Every control that
reaches the analog blocks leaves a REF flop, so each block sees one clean edge a change. The
exceptions are lock (the detector's flop gated by the pump enable) and the lost-reference
overrides described below, which gate REF flops with an fb flop.

| Module | Clock | Function |
|---|---|---|
| sequencer | REF | reset, bias start, search, calibration, release, acquire, lock, restarts |
| band_search | REF, fb | binary search over codes 0 to 16 by races of fb against REF |
| gain_cal | REF | counts clk4 at vlo and vhi and sets the pump trim |
| fast_count | clk4 | ten-bit saturating counter inside a synchronised window |
| lock_detect | REF, ref_late, fb_late | lock and loss-of-lock detection |
| ref_watch | fb | detects a lost reference and parks the loop |
| regs | REF | control, override and status registers |
| bank_decode | REF | row and column lines of the capacitor bank |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock (REF) |
| rst_n | in | 1 | asynchronous reset, active low, released on the second REF edge |
| fb | in | 1 | divider output (ring / N) |
| clk4 | in | 1 | prescaler output (ring / 4) |
| up, dn | in | 1 | phase detector outputs |
| ref_late, fb_late | in | 1 | REF and FB through the phase detector's matched 400 ps delays |
| reg_addr | in | 3 | register address, for writes and reads |
| reg_wdata | in | 8 | register write data |
| reg_we | in | 1 | register write strobe, sampled on REF |
| row | out | 5 | bank rows: row i is on for code k >= 4i |
| col | out | 4 | bank columns: column j is on for k mod 4 > j |
| trim | out | 6 | pump current in units of the bias copy |
| nsel | out | 2 | divide ratio: 00 is N = 16, 01 is N = 20, 10 is N = 24 |
| psel | out | 2 | preset tap on vpre: 00 vlo, 01 vhi, 10 vbottom, 11 vtop |
| pre_en | out | 1 | precharge buffer holds vctrl at vsearch |
| reg_sel | out | 1 | regulator input: 0 vctrl, 1 vpre |
| cp_en | out | 1 | pump enabled |
| div_rst | out | 1 | prescaler and counter held, released synchronously |
| out_en | out | 1 | CLKOUT gate enable, equal to lock |
| lock | out | 1 | loop locked |
| err | out | 1 | err_range, err_cal or a lost reference |
| reg_rdata | out | 8 | register read data, one REF cycle after reg_addr |

| Parameter | Default | Meaning |
|---|---|---|
| PRESET_CODE | 8 | bank code from reset, and reset value of BAND |
| PRESET_TRIM | 32 | trim from reset, reset value of TRIM, and the trim kept after a failed calibration |
| PRESET_NSEL | 01 | reset value of CONTROL |
| PRESET_CYCLES | 25 | length of the bias start, in REF cycles |
| PRECHARGE | 1 | drive pre_en while the loop is open |
| OVERRIDE_RESET | 00 | reset value of OVERRIDE |

The loop bench builds the wrapper tb/cosim_top.sv with PRESET_CYCLES = 1, PRECHARGE = 0 and
OVERRIDE_RESET = 11, and ties the register port. The logic then leaves reset on REF edge 2,
restarts the dividers on edge 3 and enables the pump on edge 4, on the preset code, trim and N.

## Registers

Writes are sampled on a rising REF edge with reg_we high. Reads return the register at reg_addr
one REF cycle later. Unused bits read 0, and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CONTROL | read/write | PRESET_NSEL | [1:0] nsel. A write of 11 leaves the field unchanged |
| 1 | OVERRIDE | read/write | OVERRIDE_RESET | [0] band from BAND, no search. [1] trim from TRIM, no calibration |
| 2 | BAND | read/write | PRESET_CODE | [4:0] band code for the override. Values above 16 are stored as 16 |
| 3 | TRIM | read/write | PRESET_TRIM | [5:0] trim for the override |
| 4 | STATUS | read | 0 | [0] lock, [1] err_range, [2] err_cal, [3] lost reference, [7:4] sequencer state |
| 5 | CODE | read | PRESET_CODE | [4:0] bank code in use |
| 6 | TRIM_USED | read | PRESET_TRIM | [5:0] trim in use |
| 7 | DIFFERENCE | read | 0 | last calibration's count difference, 0 when not positive, held at 255 above it |

A write restarts the sequence only if it changes N, the band or the trim in use: a new nsel in
CONTROL, a new value in OVERRIDE, a new BAND while bit 0 of OVERRIDE is set, or a new TRIM while
bit 1 is set. Every other write leaves the loop alone.

The err output is the OR of err_range, err_cal and the lost-reference flag. err_range and
err_cal hold until the next restart. The lost-reference flag holds until the sequencer takes it
after the reference returns.

| State | Code | Loop |
|---|---|---|
| PRESET | 0 | dividers held, pump off, precharge on |
| SEARCH | 1 | band search on vctrl held at vsearch |
| CALIBRATE | 2 | regulator on vpre, dividers running, pump off |
| SETTLE | 3 | regulator back on vctrl, dividers held for 4 cycles |
| RELEASE | 4 | dividers restarted, precharge off |
| ACQUIRE | 5 | pump on, waiting for lock |
| LOCKED | 6 | locked, CLKOUT enabled |
| REACQUIRE | 7 | lock lost, pump on, same code and trim |
| STOP | 8 | pump off for one cycle ahead of a restart |
| LOST | 9 | reference lost, dividers held, regulator on vlo |
| FAULT | 10 | out of every band, regulator on vlo, pump off |

## Sequence

After reset the bias start holds the dividers with the pump off and the precharge buffer on
for PRESET_CYCLES, while the registers may be written. N, the override and, where it is set,
the override's band and trim are read as it ends.

The band search runs with the regulator on vctrl, held at vsearch by the precharge buffer, so
the searched frequency is the one the loop is released at. Each step sets the code, holds the
dividers while the bank takes it and settles for 4 cycles, restarts the dividers on a REF edge
and counts 32 REF edges. The step is fast when fb has given 32 edges by then. A fast code moves
the search to higher codes (more capacitance), a slow one to lower codes, and the search ends on
the lowest code that is slow, after at most five steps of 40 cycles. If that code is 0, it is
raced once more on vtop, and if every code was fast, code 16 is raced once more on vbottom. An
end code that is still slow on vtop or still fast on vbottom sets err_range. The sequencer then
parks the loop in FAULT with the regulator on vlo, keeps the clock gate closed and never asserts
lock until a restart.

The gain calibration puts the regulator on vpre at vlo, waits 6 cycles and counts clk4 over a
window of 64 REF cycles, then repeats at vhi. The window crosses into the clk4 domain through a
two-flop synchroniser, and the count is read 4 cycles after the window closes, when it is
static. The trim is round(182 N / (count_hi - count_lo)), so that a gain of 20 GHz/V (a count
difference of 102.4 over the 80 mV between vlo and vhi) gives trim 36 at N = 20, and the pump
current follows N over the ring's gain. A difference that is not positive, or a trim outside 1
to 63, sets err_cal and keeps PRESET_TRIM. The loop is released either way.

After the search and the calibration, the regulator returns to vctrl with the dividers held for
4 cycles. The dividers are then restarted on a REF edge with the precharge off, and the pump is
enabled one cycle later.

Lock is declared after 32 clean cycles with 31 to 33 FB edges counted. UP is sampled at ref_late
and DN at fb_late, so the window is symmetric at plus or minus 400 ps. Lock is lost after 4
misses in 32 cycles, or a wrong edge count over 32. CLKOUT is enabled only while lock is
asserted. A loss of lock keeps the code and the trim and re-acquires with the regulator on vctrl.
If lock does not return within 256 cycles, and likewise if the first acquisition takes longer,
the sequence restarts.

A restart first turns the pump off, which drops lock and closes the clock gate one cycle before
the code, N, vctrl or the dividers can move. It then runs the bias start again, so that the
precharge buffer brings vctrl back to vsearch, and goes on to the search.

| Step | REF cycles |
|---|---|
| reset release | 2 |
| bias start | 25 |
| search | 5 x 40, plus 40 for an end-code retry |
| calibration | 2 x 74, plus 10 |
| settle and release | 5 |
| acquire | set by the loop |
| lock window | 32 |

## Lost reference

ref_watch counts fb edges while the reference's gray-coded edge count, seen through a
synchroniser in the fb domain, stays unchanged. After 8 such edges it sets the lost-reference
flag, which at once turns the pump off, puts the regulator on vpre at vlo and clears lock and
the CLKOUT enable. These overrides are gates after the REF flops, because no REF edge will come
to move them, and the REF flops are still while they act. The ring then runs at a benched
frequency and fb keeps running.

When the reference returns, the flag reaches the sequencer through a synchroniser. The
sequencer holds the dividers on a REF edge, clears the flag asynchronously while fb is still,
and restarts at the bias start and the search.

The watch needs fb. A reference lost while the dividers are held (the first 6 cycles of each
search step, the bias start, SETTLE) is not flagged until fb runs again, but the pump is off
and the clock gate is closed in all of those states.
