# channel

The lane's channel (the specification, "The channel"; the architecture,
section 4): an 8 cm coupled differential package route of 100 ohm with bumps
and vias and 200 fF of pad and ESD capacitance on each line at each end, fitted
to Sdd21 = -8.0 dB at 625 MHz (100 ohm differential reference).

| file | what | made by |
|---|---|---|
| `channel.py` | scikit-rf model, fit, SPICE generator, checks | hand-written |
| `channel.sp` | `.subckt channel ap an bp bn` for ngspice | generated, do not edit |
| `channel.s4p` | Touchstone 10 MHz..5 GHz, 50 ohm, ports ap an bp bn | generated, do not edit |
| `../doc/plots/channel_loss.png` | Sdd21 and 800 ps pulse, model and subcircuit | generated |

Regenerate all three from the work tree with `python3 channel/channel.py`
(add `--cost` to time the subcircuit's transient). `--loss-db 10` fits the
10 dB variant into `build/channel/10db/` (not committed).
`tests/test_channel.py` checks the fit, the subcircuit's .ac and pulse against
the model, and that the committed `channel.sp` and `channel.s4p` equal the
generator's output.

## Model

Per unit length, lines p and n over one ground (the same form as a W-element
RLGC with Rs and Gd):

- Z = Rdc + Rs sqrt(f) (1 + j) on each line + jw [[Ls, Lm], [Lm, Ls]]. R is
  Rdc + Rs sqrt(f); the equal internal reactance makes the skin term causal,
  and the SPICE R-L cells cannot realise it otherwise.
- Y = (w tan_d + jw) times the Maxwell capacitance matrix (Cg to ground, Cm
  between the lines): G = w C tan_d for every capacitance.
- Odd mode 50 ohm (100 ohm differential), even mode 60 ohm (coupling 0.09),
  er 3.7 for both (stripline), lossless delay 513 ps.
- Rdc: a 15 x 15 um copper trace, 76.4 ohm/m (6.1 ohm a line).
- Each end, each line, from the pad inward: 200 fF pad + ESD to ground, bump
  60 pH / 40 fF, via 150 pH / 60 fF (assumed values; end lumps not coupled).
- Fitted: Rs. Fixed: tan_d 0.015, er 3.7, Rdc.

Coupling is modelled in full: the subcircuit couples the two lines' section
inductors with K = Lm/Ls and joins them with Cm; it is not a per-line odd-mode
model.

## Subcircuit

A coupled ladder of 20 sections of 4 mm (half shunts at both ends), built of
R, L, K and C only (no LTRA, TXL or CPL). Each section, each line: Rdc, L, and
six R||L skin cells fitted to Rs sqrt(f) (1 + j) (largest error 0.8% from 10 MHz
to 6 GHz); each capacitance with three series R-C branches fitted to
w C tan_d (tan_d within 0.95..1.13 of its value from 30 MHz to 5 GHz), C exact
at 625 MHz. A causal dielectric cannot keep C constant: the ladder's C is 4%
higher at 10 MHz and 2% lower at 5 GHz than the model's. 1041 elements,
519 nodes, 288 inductors.

## Figures

From `python3 channel/channel.py --cost` (ngspice-45, scikit-rf 2.3.0,
numpy 2.4.6, scipy 1.17.1); the pulse is 800 ps between 50% points with 80 ps
edges, from a 100 ohm differential source into 100 ohm, as a fraction of the
matched-load level:

| figure | value |
|---|---|
| Rs (fitted) | 0.0640 ohm/m/sqrt(Hz), 14.7 x the smooth-copper skin Rs of the trace |
| Sdd21 at 625 MHz, model | -8.000 dB |
| Sdd21 at 625 MHz, subcircuit (.ac) | -8.071 dB |
| Sdd21 at DC / 10 MHz / 100 MHz, model | -0.516 / -1.82 / -4.13 dB |
| differential impedance of the route at 625 MHz | 162 ohm (100 ohm lossless) |
| delay: lossless / group at 625 MHz / pulse peak after launch | 513 / 713 / 946 ps |
| cursors pre1 / main / post1 / post2 / post3 (model, IFFT) | 0.0076 / 0.572 / 0.071 / 0.035 / 0.028 |
| subcircuit pulse (.tran, 2 ps) against model | main 0.991 x, RMS error 0.25% of the peak, 1.8 ps shift |
| subcircuit transient, 200 ns at 2 ps max step, channel alone | 30.6 CPU s (101506 points) |

Above 2.5 GHz the 20-section ladder loses more than the model (1.2 dB more at
3 GHz, 4.5 dB at 5 GHz, see the plot); there the pulse carries little energy.
During design, with earlier skin fits, 30 sections took 49.9 CPU s for the same
transient and 40 sections brought the 5 GHz difference to 1.2 dB; 20 sections
were kept for cost.

Loss of 8 dB at 625 MHz over 8 cm with tan_d at most 0.02 (the dielectric gives
about 0.2 dB) and -0.5 dB at DC leaves conductor loss as the rest: Rs is about
15 times the smooth-copper skin resistance of the trace, and at 625 MHz the
route's R exceeds wL (1.33 times), so its impedance there is 162 ohm
differential and its loss keeps rising steeply from DC (-1.8 dB at 10 MHz).
Rs stands for the route's whole frequency-dependent conductor loss; it is a
fitted figure, not a measured one.
