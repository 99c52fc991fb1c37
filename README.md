# Watnap

Watnap is the 915 MHz front end of a battery sensor radio's wake-up receiver, a hard macro on SKY130. It has no LNA: the 100 ohm differential RF port drives a passive double-balanced NMOS quad directly, the quad is switched with a 50% block LO from a trimmed current-starved ring oscillator, and an AC-coupled IF amplifier gives a differential IF pair. The radio keeps it powered down and strobes it on through EN, so power-down current and wake-up time are specified beside gain and match.

```
 RFP/RFN ──► mixer_core ──► if_load ──► if_amp ──► IFP/IFN
 (100 ohm)   quad + final    R_L, C_L,   AC-coupled pair,
             LO drivers      tap         PMOS loads, CMFB
                 ▲            ▲
             lo_buffer        └── V_MCM follower ◄──┐
                 ▲                                   │
 TRIM[5:0] ► lo_trim_dac ► lo_ring                   │
                 ▲                                   │
 IBIAS, EN ─► bias ──────────────────────────────────┘
```

The switches sit at a common mode of about 0.25 V, set by the centre tap of the shunt res_high_po load and driven by a source follower in the bias block. That low common mode gives the switches about 0.4 V more gate overdrive than a quad DC-coupled to the IF pair could have, which holds their conductance at the slow corner without more LO drive. The switch conductance and the load are sized together from the block-LO analysis of "Analytical passive mixer power gain models" (section V) for transducer power gain rather than voltage gain.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V |
| RFP, RFN | input | 100 ohm differential RF; DC sits at V_MCM, so drive through coupling capacitors of at most 22 pF a pin or a floating balun winding |
| EN | input | CMOS enable, high is active |
| TRIM[5:0] | input | static binary oscillator trim word; a higher code is a higher frequency |
| IBIAS | input | 20 uA sunk into the pin from a source tied to VDD, gated off in power-down |
| IFP, IFN | output | differential IF, common mode VDD/2, each loaded by up to 0.5 pF |

## Results

RESULTS

## Using it

The project needs the tools of an open analog flow on its PATH: ngspice 45, xschem with the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

On a fresh machine, `make rf` installs the Python packages, netlists the schematics and runs the main job, the rf bench at the typical corner, which prints the transducer gain, S11, conversion gain, active power and best trim code. `make test` does the same set-up and runs the tests of the measurement code. CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`.

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic for each block; `xschem/gen/` holds the scripts that type out bias.sch and if_amp.sch |
| spice/ | `watnap.spice`, the hand-written top level with its estimated wiring |
| benches/ | plain ngspice decks and the command benches that run ngspice through signoff's header |
| watnap/ | measurement code: tone fit, S11 and gain, frequency, settling, trim search |
| signoff/ | the configurations, the specification's locked rows and the pending list |
| doc/ | design review, design notes |
