* vddgood: vdd-good detector. ok (0..vddd) rises when vdd climbs through ~2.75 V
* and falls when it drops through ~2.6 V.
* A divider of vdd (rhigh, one material, so the ratio holds over process and
* temperature) is compared with vref (1.000 V) by a two-stage comparator biased
* from vbp. Hysteresis: while vdd is not good, MS shorts Rc and the tap is
* vdd * 32/88 (vref reached at 2.75 V); once good, Rc is in and the tap is
* vdd * 35/91 (vref reached at 2.60 V).
* Safe state: ok is a NOR on vddd of gb (not good, vdd level) and vlo, a vddd
* inverter of the tap that is high while vdd is below ~1.6 .. 2.3 V, where the
* bias and vref may not be valid yet; so ok = 0 even with vdd = 0 and vddd up.
* Polarity: tap > vref -> MP2 (gate tap) loses current -> c low -> d high
* (good) -> gb low.
.subckt vddgood vdd vddd vref vbp vss ok
* ---- divider: rhigh, 0.5u x 40u segments (~118 kOhm each at 1.36 kOhm/sq);
* 56 + 32 + 3 segments = ~10.8 MOhm, 0.30 uA at 3.3 V (0.5 uA at 3.6 V, bcs, 85 C)
XR1  vdd tap vss rhigh w=0.5u l=40u b=55
XR2  tap nb  vss rhigh w=0.5u l=40u b=31
XRC  nb  vss vss rhigh w=0.5u l=40u b=2
* hysteresis switch across Rc (~350 kOhm): a few kOhm on, gate at vdd level
XMS  nb  gb  vss vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* ---- comparator stage 1: PMOS pair (input CM 1.0 V), 100 nA tail
XMT  tl  vbp vdd vdd sg13_hv_pmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* pair: WL = 16 um2, sigma Vt ~1.1 mV (~3 mV at vdd); weak inversion at 50 nA
XMP1 m   vref tl tl  sg13_hv_pmos w=4u l=4u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
XMP2 c   tap  tl tl  sg13_hv_pmos w=4u l=4u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
* NMOS mirror load, W/L = 1/2 at 50 nA
XMN1 m   m   vss vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XMN2 c   m   vss vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* ---- stage 2: NMOS W/L = 1 at 100 nA, the mirror's current density, so c
* balances at the mirror's own Vgs (no systematic offset); load 100 nA from vbp
XMN3 d   c   vss vss sg13_hv_nmos w=4u l=4u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
XMP3 d   vbp vdd vdd sg13_hv_pmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* ---- gb = not d, on vdd (drives MS and the NOR)
XMN4 gb  d   vss vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMP4 gb  d   vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* ---- vlo = not tap, on vddd: high while vdd is below 1.6 .. 2.3 V (tap below
* ~0.6 .. 0.85 V): a weak long NMOS against a wide PMOS whose Vsg shrinks to
* vddd - tap, so the trip sits well above the NMOS threshold and stays below
* the 2.45 V floor of the falling trip
XMN5 vlo tap vss  vss  sg13_hv_nmos w=0.5u l=8u   as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMP5 vlo tap vddd vddd sg13_hv_pmos w=2u   l=0.5u as=1e-12    ad=1e-12    ps=5e-6 pd=5e-6
* ---- ok = nor(gb, vlo) on vddd; series PMOS W/L = 8 each: their Vsg is only
* vddd (1.08 V at ss, -40 C)
XMN6 ok  gb  vss  vss  sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMN7 ok  vlo vss  vss  sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMP6 o1  gb  vddd vddd sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
XMP7 ok  vlo o1   vddd sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
.ends vddgood
