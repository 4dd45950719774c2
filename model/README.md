# posnull behavioural model

The model describes posnull as a current-feedback loop. The input buffer copies INP to INN with gain b and output impedance Zinn. The current that the feedback network draws from INN is sensed in the followers' drains, mirrored into Z with ratio K, turned into a voltage by the transimpedance Zt and buffered to OUT with gain A. With T = A K Zt and G = 1 + R2/R1, the closed-loop gain is

```
H = b T (G + Yf (R2 + G Zinn)) / (T + R2 + G Zinn)
Zt = Rt || (RZ + 1/(s Cz)) || 1/(s Cp (1 + s lag))
```

With Yf, lag, RZ and the poles set to zero this is the textbook G T / (T + R2 + G Rinv), and with Zt = Rt / (1 + s Rt Cz) its pole sits at A K / (2 pi Cz (R2 + G Rinv)). Yf is the current that the followers put into the capacitance inside the sensing (mostly the isolated well under M1) when INN delivers none, so it adds a zero. The servo closes around the buffer with loop gain L, so b and Zinn become (b + L)/(1 + L) and Zinn/(1 + L), and above its crossover only the open values count.

posnull_model.py holds these equations, extract.py turns the block results into parameters, blocks.py writes the decks and reads their output, and bench.py ties them together as the model bench of the sign-off.

## Parameters

Every parameter is simulated at the corner that signoff runs, on the netlists that it supplies (the core extracted). Each block deck places the cells as spice/posnull.spice connects them and gives every copy of a block its own bias cell.

| parameter | form in the model | deck and condition |
|---|---|---|
| b, servo open | b0 / (1 + s/(Q w0) + (s/w0)^2) | core with bias, INP behind 1 kohm, INN open above a few hertz (network on a 1e9 H choke) |
| Zinn, servo open | Rinv (1 + s/wz) / (1 + s/wp) | same, 1 A pulled out of INN |
| split of the INN current and its sensing | alpha_P, alpha_N, second order | same, currents into the tz diodes |
| Yf | s Cinn / (1 + s/wf) | same, Z current with INN open, per volt at INN |
| servo loop L, crossover, phase margin | L0 / (1 + s L0/wc) | same, broken at the integrator as in benches/servo.sp |
| raw offset, residual pair offset | INN - INP at the operating point | same, SEN low (network lifted off INN) and high |
| kP, kN | second order each (diode and cascode) | tz on the core's DC currents, AC current into DP or out of DN, Z on a source |
| Rt, Cp, lag | admittance at Z without zcomp | tz with the output buffer and its load, Z on a choke |
| RZ, Cz for each gain setting | series branch | the same with zcomp, G10 and G50 as at gains 10, 50 and 100 |
| mirror offset current | net DC current into Z | tz with equal DP and DN currents |
| A and the output pole | A0 / (1 + s/wo) | obuf with 2 pF, the network and the gain switches, Z set for OUT at mid-supply |
| R1, R2 with the switch | DC | the network alone at each gain setting |
| noise densities | interpolated | .noise: core with its servo closed (at INP), tz mirror current at Z, obuf at OUT with Z held |

Poles are fitted from 1 to 100 MHz, the two decades around the gain-10 bandwidth, and DC values are read at 100 kHz.

## Figures

The bench prints every parameter, then:

| figure | meaning |
|---|---|
| model_bw_gN_mhz | -3 dB bandwidth at gain N against the gain at 1 kHz, as benches/ac.sp measures it |
| model_gain_err_gN_pct | gain at 1 kHz against N |
| model_vos_mv | comparison pair's residual offset plus the mirror offset current times R1 parallel R2, over K |
| model_raw_offset_mv, model_settle_1mv_us, model_settle_err_uv | raw offset e0, the time for e0 exp(-2 pi fc t) to reach 1 mV, and its value 18 us after the bias is up |
| model_vn_1m_nv, model_vout_noise_uv | input noise density at 1 MHz, and output noise integrated from 1 kHz to 1 GHz, at gain 10 |
| sim_bw_g10_mhz | the whole amplifier's gain-10 bandwidth, simulated in the same run as benches/ac.sp does, on the amplifier extracted whole where the netlist holds it (posnull in the sign-off), else on spice/posnull.spice over the blocks |
| bw_err_pct | 100 (model - simulated) / simulated, judged by the model_bw row |

Gains between the pins' settings (20, 30, 70) are taps at (G - 1) R1 that keep the zcomp and output stage of the setting below them, so at 20 and 30 they carry the capacitance switched in for gain 10.

## Where the model and the transistors differ

- The block responses are not exactly the low-order forms above. The fits miss part of the phase of the mirrors, the sensing and Yf near 50 MHz, and the model reads below the whole amplifier at most corners, by up to 9.1 % at sf_hot in the CI run of this landing (blocks and whole amplifier from their capacitance extractions).
- The blocks share one bias cell in the amplifier, and the output stage's swing couples into the core's bias lines there. The decks leave this out.
- The block decks simulate each block extracted from its own layout, so the wiring between blocks (about 20 fF on Z and 190 fF on OUT beyond the gain switches, `make wiring`) is in the whole amplifier that the model is compared with, but not in the model's parameters.
- Offset is the systematic part at the operating point. Mismatch is left to the offset bench.
- Settling is first order from the raw offset at the crossover. The bias start-up and the clip hold are left out.
- Noise is summed from the blocks with the source resistance noiseless, as in benches/noise.sp. Noise that moves both follower currents together is taken as cancelled by the mirrors.
