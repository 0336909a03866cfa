# ASAP7 device symbols for xschem

xschem ships no ASAP7 symbols, so these two are the project's own. Both are four-terminal
FinFETs whose pins are, in netlist order, d g s b (drain, gate, source, bulk). The format line
writes `@name @pinlist @model l=@l nfin=@nfin`, which is what the kit's BSIM-CMG models take:
`model` is one of nmos_lvt, nmos_rvt, nmos_slvt, nmos_sram (nfet.sym) or the pmos_ names
(pfet.sym); `l` is 20n or more; the width is set by `nfin`.

Pin positions, for an instance at (x, y) with no rotation or flip:
nfet: d (x+20, y-30), g (x-20, y), s (x+20, y+30), b (x+20, y);
pfet: s (x+20, y-30), g (x-20, y), d (x+20, y+30), b (x+20, y): the source is on top, at the
supply side, as a PMOS is drawn.
Instance names start with N: the kit's models are OSDI devices, which ngspice names N.
