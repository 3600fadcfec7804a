# fl4_clock_supply, attempt 1: the current-starved deskew line and its variants

Row: fl4_clock_supply (project row, signoff/ashwire.toml; FL-4 of the design review's section "Review
of the built lane"): 10 mV on the clock path's supplies may move sampling by at most 15 ps.

What was built and measured: the present clock path, clkbuf (CML stages, converters, inverter chains)
driving the bit's current-starved CMOS deskew line (cells/deskew.spice). Bench benches/clkpath.sp,
`signoff sim signoff/ashwire.toml clkpath --corner X`, 2026-12-20: 39.8 / 67.7 / 26.4 ps per 10 mV
typ / slow / fast. At slow the deskew line gives -4.1 / -5.1 / -6.1 ps per mV at codes 0 / 64 / 127
and clkbuf -0.74 ps per mV. Passives swapped (issue 5's crossing, scratch runs of the same deck):
67.9 ps at slow with res_bcs/cap_bcs, 27.4 ps at fast with res_wcs/cap_wcs.

Variants of the line tried in scratch decks (tt, code 64, a +10 mV step on the line's supply):
longer starving gates, wider switches, more capacitance on the starving nodes: none below about
-25 ps per 10 mV. With ideal current sources the line still moved -17 ps (the switches' drive);
switches 4 times wider gave -1.6 ps with ideal sources, but charge sharing on the shared starving
node brought back -7 to -13 ps with real devices.

Why it falls short: the delay is a starved current into gate capacitance, and both the switches'
drive and the gate capacitance follow vdd. A regulated low-voltage domain under this line is out: the
line stops working at 0.9 to 0.95 V at ss (scratch), below which no regulator headroom is left at 1.14 V.

Best figure of this attempt: 67.7 ps per 10 mV at slow (the product as it stands).
