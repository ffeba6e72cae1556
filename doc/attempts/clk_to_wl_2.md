# CLK to the selected wordline, 0.8 / 2.0 ns project row: attempt 2

## 1. Change

Every stage of the decoder skewed towards the wordline-rising edge and the row made
stronger: enable driver 1 / 1.6 um then 8 / 2.4 um, NAND3 series NMOS 2.8 um, wordline
driver PMOS 8 um. The logic's enable gates from and2_2 to and2_4 (Design failures, 38).

## 2. Run

Bench dec_en at ss (`signoff sim signoff/finro_dec.toml dec_en --corner ss`): EN driven by
the logic's own clock root and enable gate from a CLK pin edge, both decoders extracted
from layout/finro_dec.py, each wordline loaded with the drawn column's wire and its
cells' access gates. Its clk_to_wwl_ns follows the row's path to the write wordline.

## 3. Figure

CLK to the write wordline 0.879 ns in the full range and 1.854 ns in the low-voltage
range (EN to the write wordline 0.396 / 0.781 ns). On the schematic decoders the same
bench gave 0.817 / 1.708 ns: the extraction adds about 60 ps, most of it the enable
spine's 16.5 fF of wire. This decoder let the wordline fall 0.70 ns after EN at ss, inside
the time in which the write-data latches reopen, and its 4 um pull-down let an unselected
wordline reach 123 mV at 1.98 V fast 125 C, so it was not kept (attempt 3).
