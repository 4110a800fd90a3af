# Model against transistors

Each attempt ran `signoff sim signoff/twiga.toml model --corner C` on the extracted core (twiga_core
from build/gds/twiga_core.gds, every other block as its schematic). The figure is model.gain_err_db,
the model's top-setting gain at 7 GHz less the rf deck's, as a magnitude. The limit is 0.5 dB.

| Attempt | What changed | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1 | first cut: lone M1 and cascode fingers with the kit's default `pre_layout=1`, junctions and wiring summed per net from the extracted netlist | 1.012 (model 12.21 against 13.22 dB) | not run | not run | not run |
| 2 | the lone fingers, junction probes and bank switch take `pre_layout` from the extracted core (0) | 0.198 | 0.199 | 0.188 | 0.203 |

## Attempt 1

The model was 1.0 dB low at tt. With the core alone (G driven, ideal RD, ideal gate lines) the model
and the transistors agreed to 0.03 % at 1 MHz, so gm, gds and the bias were right, but at 7 GHz the
model put 248 fF on X against 220 fF in the transistor run with OUT grounded. The junctions summed
per net agreed with the transistor run's own op values (84.5 fF on X, of which 48.5 fF is the source
of one row-end dummy that the extraction gives 44.8 um^2 and 338 um of perimeter). Taking devices out
of a copy of the extracted netlist showed the shortfall in the cascode fingers: a lone finger with the
extracted geometry and `pre_layout=0` loads its source with 0.81 fF when off, against 0.74 fF plus
0.18 fF of junction in the model. The kit shortens the overlap length (`lov`) and the charge length
(`dlq`) of a device marked `pre_layout=0`, because the extraction supplies the contact wiring itself.

## Attempt 2

The model reads `pre_layout` from the core netlist (it must be one value for every device there) and
gives it to the lone M1 and cascode fingers, the junction probes and the bank switch. The remaining
0.2 dB is the model being high at every corner. Part of it is the cascode gate lines: with 1 nF on
VCAS and every gate line the transistor gain rises from 13.22 to 13.33 dB at tt, and the model takes
those lines as ideal AC grounds. The lower settings agree less well (code 0: 3.56 dB model against
3.91 dB at tt, 2.67 against 3.17 dB at ss_hot) because the model keeps the top code's OUT voltage for
the lone cascode fingers and takes the load fingers' share of the current by count.
