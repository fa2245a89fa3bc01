# Schematic-level sizing of gripe_bias_1 and gripe_efbuf_1

Kit: IHP SG13G2, ngspice models under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`.
Devices: `npn13G2` (every one Nx=1) and `rppd`. Supply VCC = 3.3 V (tt, 25 C, typical
models) and 3.135 V (ss: 125 C, hbt/res/cap wcs, mos ss); the high-supply case is
3.465 V with either set of models. VEE = 0.

The topology is fixed (see the headers of `cells/gripe_bias_1.spice` and
`cells/gripe_efbuf_1.spice`); only the resistors were chosen. All figures here are
schematic level; none is from an extracted netlist.

## Chosen values

| resistor | bodies in series (instance names) | each body | R at tt 25 C | R at ss 125 C |
|---|---|---|---:|---:|
| RE (bias), RET1A/1B/2A/2B (efbuf) | 1 (XRE, XRET1A, ...) | w = 2 um, l = 3.6 um | 500.2 ohm | 554.0 ohm |
| RC (bias) | 2 (XRC_1, XRC_2; inner net nc_1) | w = 2 um, l = 4.37 um | 2 x 599.6 = 1199 ohm | 2 x 665.7 = 1331 ohm |
| RH (bias) | 3 (XRH_1..3; inner nets nh_1, nh_2) | w = 1 um, l = 4.79 um | 3 x 1300.4 = 3901 ohm | 3 x 1445.0 = 4335 ohm |
| RPD (bias) | 3 (XRPD_1..3; inner nets vb_1, vb_2) | w = 1 um, l = 4.46 um | 3 x 1215.7 = 3647 ohm | 3 x 1349.8 = 4049 ohm |
| RCT1A/1B/2A/2B (efbuf) | 1 (XRCT1A, ...) | w = 1 um, l = 7.065 um | 1885.2 ohm | 2066.7 ohm |

The body resistances come from `sh probe.sh rppd_probe.sp tt 3.3` and
`sh probe.sh rppd_probe.sp ss 3.135` (the script and decks are in the appendix).
Widths and lengths are on the 0.005 um grid; every body is one straight rppd.
RCT was first sized as two bodies of w = 1.5 um, l = 5.21 um (2 x 942.4 ohm); after the
first extracted run gave 79.0 GHz at ss (under the 80 GHz row) it was redrawn as one body
of w = 1 um, l = 7.065 um, with a third less area on Y (see the EF buffer section). An
ngspice operating point of both forms with the kit's rppd model (1 V across, res_typ and
res_wcs) gives 1885.2 ohm for the new body and 1885.2 ohm for the two old ones at tt, and
2066.7 against 2064.3 ohm at wcs (0.1 %); the VCE and tail figures below are from the
first RCT. (A first redraw at l = 6.98 um read 1863.3 ohm, 1.2 % low, and was lengthened.)
For the hand work the kit's rppd is R = 260 ohm/sq x l/(w + 0.012 um)
plus 70 ohm.um/w for the two heads (within 0.5 % of the runs above). The highest
current density in any body is 0.5 mA per um of width (RCT, 0.5 mA in 1 um), under the
1.2 mA/um of rppd (SG13G2 Process Specification, Section 2.8, IMRPPD).

## Reasoning (hand numbers)

Device figures used below, from `sh probe.sh vbe_probe.sp tt 3.3`,
`sh probe.sh vbe_probe.sp ss 3.135` and `sh probe.sh vbe_probe.sp tt 3.3 125`
(one npn13G2 Nx=1 at VCE = 1 V):

| | tt 25 C | typ models 125 C | ss (wcs) 125 C |
|---|---:|---:|---:|
| VBE at 0.3 mA | 0.8265 V | 0.7341 V | 0.7471 V |
| VBE at 0.5 mA | 0.8457 V | 0.7580 V | 0.7725 V |
| VBE at 1 mA | 0.8781 V | 0.7967 V | 0.8148 V |
| beta at 0.5 mA | 735 | 423 | 237 |

From the model card (`sg13g2_hbt_mod.lib`, Nx=1): re = 7.13 x 4 = 28.5 ohm,
rbx = 26.4 ohm, rbi = 82 ohm, VAF = 189 V, rth = 3.26e3 x 4^0.9 = 11.35 K/mW,
cth = 0.43 pJ/K (thermal time constant 4.9 ns). Self-heating is on (selft=1).

### gripe_bias_1

- RE: 0.25 V at 0.5 mA gives 500 ohm.
- VB = IREF x RE + VBE(QR, 0.5 mA) = 0.250 + 0.846 = 1.096 V at tt; at ss
  0.5 mA x 554 ohm + 0.772 = 1.049 V.
- RPD: about 0.3 mA in QH at tt: 1.096 V / 0.3 mA = 3.65 kohm. At ss it carries
  1.051 V / 4049 ohm = 0.26 mA.
- V(IREF) = VB + VBE(QH, 0.3 mA) = 1.096 + 0.827 = 1.922 V at tt. Without RC, QR would sit
  at VCE = 1.922 - 0.250 = 1.67 V, over 1.4 V.
- RC: VCE(QR) = V(IREF) - IREF x RC - IREF x RE. RC = 1.2 kohm puts QR at
  1.922 - 0.600 - 0.250 = 1.07 V at tt (near the mean VCE of the tail units, about 1.03 V)
  and at ss at 1.793 - 0.666 - 0.277 = 0.85 V. VCE(QR) does not depend on VCC.
- RH: VCE(QH) = VCC - IH x RH - VB, IH = I(RPD) + the base currents of QR and of every tail
  unit on VB (0.5 mA/beta each; 33 units with eight loads: 22 uA at tt, 70 uA at ss).
  The two binding cases are ss at 3.465 V with one load (IH = 0.269 mA: VCE <= 1.5 V asks
  RH(ss) >= 3.40 kohm) and ss at 3.135 V with eight loads (IH = 0.327 mA: VCE >= 0.5 V asks
  RH(ss) <= 4.84 kohm). RH = 3.9 kohm at tt (4.34 kohm at ss) sits inside; hand VCE:
  3.465 - 1.051 - 0.269 mA x 4335 = 1.248 V, and 3.135 - 1.051 - 0.327 mA x 4335 = 0.667 V.

### gripe_efbuf_1

- V(Y) = V(A) - VBE(QF, 1 mA); VBE = 0.878 V at tt, 0.815 V at ss.
- VCE(QF) = VBE + (VCC - V(A)) = 0.878 / 1.278 V at tt and 0.815 / 1.215 V at ss for the
  high / low input. It depends neither on VCC nor on any resistor: the topology fixes it.
- VCE(QT) = V(Y) - 0.5 mA x RCT - 0.5 mA x RE. With Z = 0.5 mA x RCT at tt and RCT(ss) =
  1.112 x RCT(tt):
  - tt, 3.465 V, high input: 3.465 - 0.878 - 0.250 - Z <= 1.5 gives Z >= 0.837 V
    (tt 3.3 V high asks Z >= 0.772 V; ss 3.465 V high asks Z >= 0.785 V);
  - ss, 3.135 V, low input: 2.735 - 0.815 - 0.277 - 1.112 Z >= 0.5 gives Z <= 1.028 V
    (tt 3.3 V low asks Z <= 1.272 V).
  The window is Z = 0.837..1.028 V, 0.19 V wide. RCT = 1.885 kohm (Z = 0.942 V) is near
  its middle; hand VCE for high / low input: 1.230 / 0.830 V (tt), 0.995 / 0.595 V
  (ss 3.135 V), 1.395 / 0.995 V (tt 3.465 V), 1.325 / 0.925 V (ss 3.465 V).

## Results

### VCE of every npn13G2, both input states

Commands, from the project's root:
`sh probe.sh vce_probe.sp tt 3.3`, `sh probe.sh vce_probe.sp ss 3.135`,
`sh probe.sh vce_probe.sp tt 3.465`, `sh probe.sh vce_probe.sp ss 3.465`.
State s1: A = VCC, A_N = VCC - 0.4 V; s2: the reverse. `_8loads` is the bias cell with
eight gripe_efbuf_1 loads on VB; `load8` is the eighth of those loads, whose devices read
within 1 mV of the single load's. VCE is read at the device terminals (the npn13G2 subcircuit's
c and e nodes); IC is the device's collector current.

| quantity | tt 3.3 V s1 | tt 3.3 V s2 | ss 3.135 V s1 | ss 3.135 V s2 | tt 3.465 V s1 | tt 3.465 V s2 | ss 3.465 V s1 | ss 3.465 V s2 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| VCE QR (V) | 1.073 | 1.073 | 0.851 | 0.851 | 1.073 | 1.073 | 0.850 | 0.850 |
| VCE QH (V) | 1.021 | 1.021 | 0.919 | 0.919 | 1.186 | 1.186 | 1.248 | 1.248 |
| VCE QR, 8 loads (V) | 1.075 | 1.075 | 0.861 | 0.861 | 1.075 | 1.075 | 0.860 | 0.860 |
| VCE QH, 8 loads (V) | 0.947 | 0.947 | 0.667 | 0.667 | 1.113 | 1.113 | 0.995 | 0.995 |
| VCE QF1, load8 (V) | 0.879 | 1.275 | 0.816 | 1.212 | 0.879 | 1.275 | 0.816 | 1.212 |
| VCE QT1A, load8 (V) | 1.226 | 0.838 | 0.994 | 0.605 | 1.388 | 0.999 | 1.317 | 0.928 |
| VCE QF1 (V) | 0.879 | 1.275 | 0.816 | 1.212 | 0.879 | 1.275 | 0.816 | 1.212 |
| VCE QF2 (V) | 1.275 | 0.879 | 1.212 | 0.816 | 1.275 | 0.879 | 1.212 | 0.816 |
| VCE QT1A (V) | 1.226 | 0.838 | 0.993 | 0.604 | 1.387 | 0.999 | 1.316 | 0.928 |
| VCE QT1B (V) | 1.226 | 0.838 | 0.993 | 0.604 | 1.387 | 0.999 | 1.316 | 0.928 |
| VCE QT2A (V) | 0.838 | 1.226 | 0.604 | 0.993 | 0.999 | 1.387 | 0.928 | 1.316 |
| VCE QT2B (V) | 0.838 | 1.226 | 0.604 | 0.993 | 0.999 | 1.387 | 0.928 | 1.316 |
| IC QR (mA) | 0.4996 | 0.4996 | 0.4989 | 0.4989 | 0.4996 | 0.4996 | 0.4990 | 0.4990 |
| IC QH (mA) | 0.3034 | 0.3034 | 0.2689 | 0.2689 | 0.3034 | 0.3034 | 0.2689 | 0.2689 |
| IC QH, 8 loads (mA) | 0.3223 | 0.3223 | 0.3270 | 0.3270 | 0.3220 | 0.3220 | 0.3275 | 0.3275 |
| IC QF1 (mA) | 1.0002 | 0.9937 | 0.9951 | 0.9893 | 1.0030 | 0.9964 | 1.0000 | 0.9941 |
| IC QT1A (mA) | 0.5009 | 0.4977 | 0.5000 | 0.4971 | 0.5023 | 0.4990 | 0.5025 | 0.4995 |
| IC QT2A (mA) | 0.4977 | 0.5009 | 0.4971 | 0.5000 | 0.4990 | 0.5023 | 0.4995 | 0.5025 |
| V(VB) (V) | 1.0955 | 1.0955 | 1.0507 | 1.0507 | 1.0955 | 1.0955 | 1.0507 | 1.0507 |
| VBE QT1A (V) | 0.8447 | 0.8463 | 0.7725 | 0.7741 | 0.8440 | 0.8456 | 0.7712 | 0.7728 |
| V(IREF) (V) | 1.9224 | 1.9224 | 1.7930 | 1.7930 | 1.9219 | 1.9219 | 1.7920 | 1.7920 |
| V(Y) (V) | 2.4209 | 2.0248 | 2.3189 | 1.9228 | 2.5857 | 2.1896 | 2.6485 | 2.2525 |

Every device conducts (IC >= 0.27 mA). Extremes against the window:

| limit | worst device and case | value | margin |
|---|---|---:|---:|
| VCE <= 1.4 V (tt, ss) | QF, low input, tt 3.3 V | 1.275 V | 0.125 V |
| VCE <= 1.5 V (3.465 V) | QT, high input, tt 3.465 V | 1.388 V | 0.112 V |
| VCE >= 0.5 V | QT, low input, ss 3.135 V | 0.604 V | 0.104 V |

### Tail current

`signoff sim signoff/gripe.toml bias_mirror --schematic --corner tt` (and `--corner ss`,
and each with `--at vdd=3.465`). Each figure is 100 x (sum of the loads' tail collector
currents / (loads x 4 x 0.5 mA) - 1), loads driven with A = VCC, A_N = VCC - 0.4 V.

| case | tail_error_pct, 1 load | tail_error_pct, 8 loads | vb_v |
|---|---:|---:|---:|
| tt 3.3 V | -0.145 | -0.154 | 1.0955 |
| ss 3.135 V | -0.287 | -0.350 | 1.0507 / 1.0505 |
| tt 3.465 V | +0.130 | +0.121 | 1.0955 |
| ss 3.465 V | +0.199 | +0.132 | 1.0507 / 1.0505 |

On the extracted netlists (`signoff sim signoff/gripe.toml bias_mirror --corner tt|ss
[--at vdd=3.465]`), with the bench's four circuits (one load, eight loads, eight loads
with their VEE 10 mV above and below the bias cell's), the figures of each run lie in:
tt 3.3 V -3.650..+2.960 %, ss 3.135 V -3.421..+2.367 %, tt 3.465 V -3.390..+3.235 %,
ss 3.465 V -2.961..+2.850 %. The table above is of the first two circuits, on the
schematic, before the VEE circuits were added.

Hand calculation, I = (V(VB) - VBE)/RE with VBE of one device at 0.5 mA (table above):

| | V(VB) | VBE | RE | IE, hand calculation | IC, hand calculation (x beta/(beta+1)) | IC simulated, QT1A s1 / s2 |
|---|---:|---:|---:|---:|---:|---:|
| tt 3.3 V | 1.0955 V | 0.8457 V | 500.2 ohm | 0.4994 mA | 0.4987 mA | 0.5009 / 0.4977 mA |
| ss 3.135 V | 1.0507 V | 0.7725 V | 554.0 ohm | 0.5022 mA | 0.5001 mA | 0.5000 / 0.4971 mA |

The two input states differ by 3.2 uA (0.65 %) in each unit. The hand calculation puts this down to the unit's
self-heating: its VCE moves by 0.39 V, so 0.19 mW x 11.35 K/mW = 2.2 K, about 1.9 mV of
VBE (0.88 mV/K at 0.5 mA), over RE + re + 1/gm = 500 + 28 + 51 ohm = 3.3 uA. Eight loads
raise QH's current from 0.269 to 0.327 mA at ss and move VB by 0.2 mV.

### EF buffer gain and bandwidth

`signoff sim signoff/gripe.toml efbuf_ac --schematic --corner tt` (and `--corner ss`,
and each with `--at vdd=3.465`). Source 100 ohm per side around VCC - 0.2 V, 20 fF on
each output, the buffer biased by gripe_bias_1.

| case | gain_db | bw_ghz | gain_db extracted | bw_ghz extracted |
|---|---:|---:|---:|---:|
| tt 3.3 V | -0.0896 | 118.76 | -0.0892 | 105.71 |
| ss 3.135 V | -0.0907 | 92.20 | -0.0904 | 82.03 |
| tt 3.465 V | -0.0898 | 118.87 | -0.0894 | 105.82 |
| ss 3.465 V | -0.0911 | 92.36 | -0.0907 | 82.20 |

The extracted columns are `signoff sim signoff/gripe.toml efbuf_ac --corner tt|ss
[--at vdd=3.465]` on the netlists of `signoff extract signoff/gripe.toml` (RC extraction).
With the first RCT (two bodies of w = 1.5 um) the schematic gave 115.2 GHz (tt) and
89.3 GHz (ss), and the extracted ss figure was 78.96 GHz (the first whole `signoff run`).

Follower gain, hand calculation, one side, at 1 mA:
- electrical: the source, base and emitter resistances (100 + 26 + 82 ohm)/beta + re + VT/IC
  = 0.3 + 28.5 + 25.7 ohm work against the tail pair's output resistance (several Mohm with
  500 ohm of degeneration): under 1e-4 of loss; the follower's Early effect adds
  VT/(VAF + VCE) = 0.0257/190 = 1.4e-4. Together about 0.9998.
- thermal: a rise of Y lowers the follower's VCE one for one, so its dissipation falls by
  1 mW per volt and it cools by 11.35 K per volt; at constant current its VBE rises by
  0.81 mV/K (0.8781 V at 25 C against 0.7967 V at 125 C, typical models) x 11.35 =
  9.2 mV per volt. Gain 1 - 0.0092 = 0.9908.
- total about 0.9906, -0.082 dB, against -0.090 dB simulated at tt.

The ss bandwidth after extraction (82.03 GHz) is the figure with the least margin
(2.03 GHz, 2.5 %) of the rows here.

## Things seen on the way

- ngspice's AC analysis of the npn13G2 with self-heating disagrees with its own DC
  slope below the thermal pole (about 30 MHz): `sh probe.sh thermal_probe.sp tt 3.3`
  gives, for one npn13G2 at VBE = 0.86 V, VCE = 1.2 V, an output conductance of
  +98.0 uS from the DC slope and -76.0 uS from AC at 1 Hz (+1.28 uS at 500 MHz,
  where the thermal node no longer follows). On the buffer,
  `sh probe.sh efbuf_lfac_probe.sp tt 3.3` reads by AC +0.0866 dB from 1 Hz to 100 kHz,
  +0.0562 dB at 10 MHz, +0.0004 dB at 100 MHz and -0.0028 dB at 1 GHz, while the DC
  slope (benches/efbuf_ac.sp) gives -0.0896 dB.
  benches/efbuf_ac.sp therefore takes gain_db from a DC sweep and only the bandwidth
  from AC. Any bench that reads a small-signal gain below about 100 MHz from AC
  meets the same effect.
- At 125 C ngspice did not reach the operating point by plain Newton iteration in any
  deck run here that holds these cells (the VBIC temperature limiter reports NaN); dynamic gmin
  stepping then converges every time, and the figures agree with the hand numbers. While
  it iterates, r3_cmc prints many "V(i1,c) voltage is greater than specified by vmax"
  warnings; none is printed at tt. The benches carry .nodeset values for IREF and VB,
  with which both benches converge at tt (3.3 V and 3.465 V) without gmin stepping.
- Every series body is a separate rppd instance with its own inner net (nc_1, nh_1,
  nh_2, vb_1, vb_2, ct1a_1, ct1b_1, ct2a_1, ct2b_1); the layout has to draw them so.

## Appendix: the probe script and decks

The script writes a deck as the sign-off tool does for the schematic (the kit's corner
sections, `.temp`, `.param vdd`, the two cells) and runs ngspice on one thread. Save it
as `probe.sh`, the decks under the names used above, and run from the project's root
with SPICE_USERINIT_DIR naming a folder that holds a copy of the kit's
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`.

```sh
#!/bin/sh
# usage, from the project's root: SPICE_USERINIT_DIR=DIR sh probe.sh DECK tt|ss VDD [TEMP]
# DIR holds a copy of $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit (it loads r3_cmc.osdi for rppd).
# Writes DECK's title, the kit's model sections of the corner, .temp, .param vdd, the two cells and
# the rest of DECK into build/probe_run.sp, and runs it with ngspice on one thread.
: "${SPICE_USERINIT_DIR:?a folder with the kit's .spiceinit}"
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $2 in
  tt) S="hbt_typ res_typ cap_typ mos_tt"; T=25;;
  ss) S="hbt_wcs res_wcs cap_wcs mos_ss"; T=125;;
  *) echo "corner is tt or ss" >&2; exit 2;;
esac
T=${4:-$T}
set -- "$1" "$2" "$3" $S
{ head -n 1 "$1"
  echo ".lib $M/cornerHBT.lib $4"; echo ".lib $M/cornerRES.lib $5"
  echo ".lib $M/cornerCAP.lib $6"; echo ".lib $M/cornerMOSlv.lib $7"
  echo ".temp $T"; echo ".param vdd=$3"
  cat cells/gripe_bias_1.spice cells/gripe_efbuf_1.spice
  tail -n +2 "$1"; } > build/probe_run.sp
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b build/probe_run.sp
```

`vce_probe.sp`:

```spice
VCE probe: every npn13G2 of gripe_bias_1 (one and eight loads) and gripe_efbuf_1, both input states
VCC VCC 0 {vdd}
VA A VCC DC 0
VAN A_N VCC DC -0.4
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1
Xbuf A A_N Y Y_N VB VCC 0 gripe_efbuf_1
IREF8 VCC IREF8 DC 0.5m
Xbias8 IREF8 VB8 VCC 0 gripe_bias_1
Xl1 A A_N y1 y1n VB8 VCC 0 gripe_efbuf_1
Xl2 A A_N y2 y2n VB8 VCC 0 gripe_efbuf_1
Xl3 A A_N y3 y3n VB8 VCC 0 gripe_efbuf_1
Xl4 A A_N y4 y4n VB8 VCC 0 gripe_efbuf_1
Xl5 A A_N y5 y5n VB8 VCC 0 gripe_efbuf_1
Xl6 A A_N y6 y6n VB8 VCC 0 gripe_efbuf_1
Xl7 A A_N y7 y7n VB8 VCC 0 gripe_efbuf_1
Xl8 A A_N y8 y8n VB8 VCC 0 gripe_efbuf_1
.control
foreach st 1 2
  if $st = 2
    alter VA dc = -0.4
    alter VAN dc = 0
  end
  op
  echo "input state $st"
  let vce_qr = v(xbias.nc) - v(xbias.ner)
  let vce_qh = v(xbias.nh) - v(vb)
  let vce_qr_8loads = v(xbias8.nc) - v(xbias8.ner)
  let vce_qh_8loads = v(xbias8.nh) - v(vb8)
  let vce_qf1_load8 = v(vcc) - v(y8)
  let vce_qt1a_load8 = v(xl8.ct1a) - v(xl8.et1a)
  let vce_qf1 = v(vcc) - v(y)
  let vce_qf2 = v(vcc) - v(y_n)
  let vce_qt1a = v(xbuf.ct1a) - v(xbuf.et1a)
  let vce_qt1b = v(xbuf.ct1b) - v(xbuf.et1b)
  let vce_qt2a = v(xbuf.ct2a) - v(xbuf.et2a)
  let vce_qt2b = v(xbuf.ct2b) - v(xbuf.et2b)
  let ic_qr_ma = 1e3 * @q.xbias.xqr.qnpn13g2[ic]
  let ic_qh_ma = 1e3 * @q.xbias.xqh.qnpn13g2[ic]
  let ic_qh_8loads_ma = 1e3 * @q.xbias8.xqh.qnpn13g2[ic]
  let ic_qf1_ma = 1e3 * @q.xbuf.xqf1.qnpn13g2[ic]
  let ic_qt1a_ma = 1e3 * @q.xbuf.xqt1a.qnpn13g2[ic]
  let ic_qt2a_ma = 1e3 * @q.xbuf.xqt2a.qnpn13g2[ic]
  let vb_v = v(vb)
  let vbe_qt1a = v(vb) - v(xbuf.et1a)
  let v_iref = v(iref)
  let v_y = v(y)
  print vce_qr vce_qh vce_qr_8loads vce_qh_8loads vce_qf1_load8 vce_qt1a_load8 vce_qf1 vce_qf2 vce_qt1a vce_qt1b vce_qt2a vce_qt2b
  print ic_qr_ma ic_qh_ma ic_qh_8loads_ma ic_qf1_ma ic_qt1a_ma ic_qt2a_ma vb_v vbe_qt1a v_iref v_y
end
.endc
.end
```

`vbe_probe.sp`:

```spice
vbe: VBE and beta of one npn13G2 Nx=1 at VCE = 1 V, IC = 0.3, 0.5 and 1 mA
VC c 0 DC 1.0
VB b 0 DC 0.8
XQ c b 0 0 npn13G2 Nx=1
.control
dc VB 0.6 1.0 0.0005
let ic = -i(VC)
let ib = -i(VB)
let beta = ic / ib
meas dc vbe_03ma find v(b) when ic = 0.3m
meas dc vbe_05ma find v(b) when ic = 0.5m
meas dc vbe_1ma find v(b) when ic = 1m
meas dc beta_05ma find beta when ic = 0.5m
meas dc beta_1ma find beta when ic = 1m
.endc
.end
```

`rppd_probe.sp`:

```spice
rppd probe: resistance of each chosen rppd body, 1 V across, substrate at 0
VR vr 0 DC 1
VRE vr re DC 0
XRE re 0 0 rppd w=2e-6 l=3.6e-6
VRC vr rc DC 0
XRC rc 0 0 rppd w=2e-6 l=4.37e-6
VRH vr rh DC 0
XRH rh 0 0 rppd w=1e-6 l=4.79e-6
VRPD vr rpd DC 0
XRPD rpd 0 0 rppd w=1e-6 l=4.46e-6
VRCT vr rct DC 0
XRCT rct 0 0 rppd w=1.5e-6 l=5.21e-6
.control
op
let r_re = 1/i(VRE)
let r_rc_body = 1/i(VRC)
let r_rh_body = 1/i(VRH)
let r_rpd_body = 1/i(VRPD)
let r_rct_body = 1/i(VRCT)
print r_re r_rc_body r_rh_body r_rpd_body r_rct_body
.endc
.end
```

`thermal_probe.sp`:

```spice
thermal probe: output conductance of one npn13G2 (Nx=1, VBE = 0.86 V, VCE = 1.2 V), DC slope against AC
VC c 0 DC 1.2 AC 1
VB b 0 DC 0.86
XQ c b 0 0 npn13G2 Nx=1
.control
dc VC 1.19 1.21 0.01
let go_dc_us = 1e6 * (i(VC)[0] - i(VC)[2]) / 0.02
print go_dc_us
ac lin 3 1 1e9
let go_ac_us = -1e6 * real(i(VC))
print frequency go_ac_us
.endc
.end
```

`efbuf_lfac_probe.sp`:

```spice
efbuf AC probe: differential gain of gripe_efbuf_1 by AC from 1 Hz to 1 GHz, set up as benches/efbuf_ac.sp
VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1
VCM cm VCC DC -0.2
VD vd 0 DC 0 AC 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp A 100
RSN sn A_N 100
Xdut A A_N Y Y_N VB VCC 0 gripe_efbuf_1
CY Y 0 20f
CYN Y_N 0 20f
.control
ac dec 1 1 1g
let gain_ac_db = db(v(Y) - v(Y_N))
print frequency gain_ac_db
.endc
.end
```
