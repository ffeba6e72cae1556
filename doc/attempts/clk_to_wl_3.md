# CLK to the selected wordline, 0.8 / 2.0 ns project row: attempt 3

## 1. Change

From attempt 2, the logic's clock root from clkbuf_2 to clkbuf_4 in bench dec_en. Then,
since the wordline's fall and the unselected wordline's hold had to be mended, the
decoder as kept: enable driver 2 / 1.6 um then 8 / 4 um, NAND3 PMOS 1.5 um, wordline
driver 8 / 6 um, clock root clkbuf_2.

## 2. Run

Bench dec_en at ss (`signoff sim signoff/finro_dec.toml dec_en --corner ss`), both
decoders extracted, for each of the two.

## 3. Figure

With clkbuf_4: CLK to the write wordline 0.870 / 1.753 ns, 9 ps gained in the full range
for a larger load on the CLK pin, so the clock root stayed clkbuf_2. The decoder as kept:
0.943 / 1.964 ns (EN to the write wordline 0.456 / 0.888 ns). In bench macro at ss with
everything drawn extracted (`make glitch-fine`'s short deck, cycles 10 to 20 of the full
range and 10 to 14 of the low-voltage range), the row's own figure is 0.925 / 2.072 ns. Upsizing its enable driver
and row further (1.6 to 2.4 um, 8 to 12 um, 2.8 to 3.4 um, 8 to 10 um) gave 0.822 ns on the
schematic decoder, about 0.89 ns once extracted by the same 60 to 70 ps, with more switched
capacitance in a macro whose supply current is already over its 0.40 mA project row. The
path from the CLK pin has eight gate stages (clock root 2, enable gate 2, enable driver 2,
NAND3, wordline driver) at 1.62 V and -40 C; 0.8 ns needs a shorter path, such as the
enable folded into the wordline driver's supply or into the predecode.
