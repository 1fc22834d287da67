hold SNM of the bitcell: butterfly of its two halves on the retention rail one step under the trimmed code
* The cell's own two halves (bitcell_half, as in cells/bitcell.spice), each with its own
* mismatch draw, with the loop opened: one DC source drives both inputs and each half's output
* is recorded; scripts/snm.py builds the butterfly and finds the largest square in each lobe.
* The rail comes from the generator in retention (BYP_N = 1, RETEN = 1, BOOST = 0) at code
* trim_code - 1, the rail's lowest legal level. The array's retention load on the rail is the
* generator's own benches' (an array of 256 cells here makes each DC point minutes long).
* Word line held at 0 V by a driver as the row clamps hold it; bitlines at their settled
* long-sleep level, both ends: 0 V and VRET. The cell's well VNW is on VRET, as in the array.
* gmin: in retention the storage devices carry femtoamps; the simulator's default 1 pS across
* every junction (drain to well at VDD) would carry more than the pull-up does and hold the node
* by itself, and it pulls the generator's gigaohm ladder off its taps. 1e-18 S leaves both to the
* devices (one half at tt gives the same curve at 1e-21 S).
.options gmin=1e-18
.include $ROOT/model/trim_codes.spice
.param code = {max(trim_code - 1, 0)}
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8)}

* Starting levels for the generator's analog nodes: its own operating point. With the HSPICE
* compatibility that the sign-off runs set (ngbehavior=hsa), ngspice 45 solves each point of a
* dc sweep as a fresh operating point from the junction start, not from the point before. From
* that start plain Newton does not reach the generator's operating point (in one tt sample a
* start of the OTA's load D1 14 mV above its level already failed), so most points fell into
* dynamic gmin stepping: 194 of the 236 points of one tt sample, about 200 iterations each. The
* control block takes these levels from the bench's first operating point and reloads the deck
* with them; ngspice holds a nodeset only through the first iterations of each point and
* releases it before the point converges, so each point is still the circuit's own solution.
* Before the reload they are the generator's levels at tt, 1.2 V, 27 C (nominal).
.param ns_d1 = 0.24 ns_d2 = 0.26 ns_h = 0.56 ns_tail = 0.55 ns_g = 0.67 ns_bp = 0.43 ns_x = 0.10
.nodeset v(xg.d1)={ns_d1} v(xg.d2)={ns_d2} v(xg.h)={ns_h} v(xg.tail)={ns_tail}
.nodeset v(xg.g)={ns_g} v(xg.bp)={ns_bp} v(xg.x)={ns_x}

VDD vdd 0 {vdd}
* generator controls: static levels through kit buffers
VT0 t0i 0 {vdd*b0}
VT1 t1i 0 {vdd*b1}
VT2 t2i 0 {vdd*b2}
VT3 t3i 0 {vdd*b3}
VRE rei 0 {vdd}
VBO boi 0 0
VBY byi 0 {vdd}
XD0 t0i 0 0 vdd vdd tq0 sky130_fd_sc_hd__buf_2
XD1 t1i 0 0 vdd vdd tq1 sky130_fd_sc_hd__buf_2
XD2 t2i 0 0 vdd vdd tq2 sky130_fd_sc_hd__buf_2
XD3 t3i 0 0 vdd vdd tq3 sky130_fd_sc_hd__buf_2
XD4 rei 0 0 vdd vdd reten sky130_fd_sc_hd__buf_2
XD5 boi 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
XD6 byi 0 0 vdd vdd byp_n sky130_fd_sc_hd__buf_2
XG tq0 tq1 tq2 tq3 reten boost byp_n vret vret vdd 0 retgen

* word line low through a driver, as in retention
VWL wli 0 0
XDW wli 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
* settled bitline level: 0 V first, then VRET (set in the control block from the operating point)
VBL  bl  0 0
VBLB blb 0 0

* the cell under test, loop opened: half A drives Q, half B drives QB, both from VIN
VIN vin 0 0
XA vin qa bl  wl vret vret 0 bitcell_half
XB vin qb blb wl vret vret 0 bitcell_half
* its neighbour in the row, a whole cell on the same rail, word line and bitline levels
XN bl blb rbln wl 0 vret vgrn vret 0 bitcell
VRBLN rbln 0 0
XFN vgrn 0 0 rowfoot

.save v(vin) v(qa) v(qb) v(vret) v(xg.d1) v(xg.d2) v(xg.h) v(xg.tail) v(xg.g) v(xg.bp) v(xg.x)
.control
set wr_singlescale
set wr_vecnames
* the generator's operating point with the cell, then the deck again with its levels as nodesets
* (alterparam takes effect at the reload, which draws the same mismatch: same seed, same order)
op
foreach n d1 d2 h tail g bp x
  let lvl = v(xg.$n)
  alterparam ns_$n = $&lvl
end
reset
op
let vrm = v(vret)*1000
echo "vret_mv = $&vrm"
set vr = $&v(vret)
dc vin 0 $vr 2m
wrdata snm_bl0.dat v(qa) v(qb)
alter vbl dc = $vr
alter vblb dc = $vr
op
let vrm2 = v(vret)*1000
echo "vret_blret_mv = $&vrm2"
set vr2 = $&v(vret)
dc vin 0 $vr2 2m
wrdata snm_blret.dat v(qa) v(qb)
.endc
.end
