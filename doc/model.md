# Front-end model

The front end is modelled in Verilog-A (`model/rein_tank.va`, module `rein_tank_front`) for
the runs that the transistors are too slow for: the search with hundreds of mismatch draws,
and the logic's own bench. The model works at the tone only. It turns the code, the mode and
the tone's amplitude into the gain from the input pins to the tank and into the detector's
output level, with no 2.44 GHz carrier, so a search runs at baseband in about a thousandth of
the time of the transistor circuit. OpenVAF compiles it (`make build` writes
build/model/rein_tank.osdi), and it is continuous-time only.

## Equations

All admittances are differential, at the tone frequency f (2.44 GHz). The tank is the
sum of everything on outp and outn:

    Y(code, mode) = g_core + j w c_core                        core output
                  + 1 / (r_coil + j w l_coil) + j w c_coil     coil
                  + g_bank + j w c_bank                        bank at code 0
                  + sum over bits k of b_k (g_bit_k + j w c_bit_k (1 + cerr_k))
                  + lo (g_low + j w c_low)                     low-mode triode
                  + g_load + j w c_load                        mixer pair and detector input

The core is a transadmittance y21 = gm_re + j gm_im from the pins to the tank, so the gain
from the pins is

    gain = |y21| / |Y|.

The pins see the source through the core's input, so a tone of EMF amplitude ain puts
k_in * ain on the pins, and the tank swings A = gain * k_in * ain. The detector is a square
law that softens at the top:

    s = k_det * A^2
    level = s / (1 + s / v_sat)
    det_out = v_null + det_os + level     (det_en high, det_null low)

det_out is driven through r_det, the detector's output resistance, so the holds charge from
it as they do from the transistor detector. While det_null is high det_out sits at v_null,
and with det_en low it rests at v_rest. The code bits and controls are read through a tanh
20 mV wide about half supply, so a bit change is smooth and the solver never sees a step.

The output gain_db carries the gain in dB at the present code and mode, and best_db the
highest high-mode gain over the 32 codes for the present cerr inputs, which the mismatch
sets use to judge where a search ended.

## Parameters

Every parameter is taken at the corner from runs of the blocks themselves, never from the
whole-circuit curve that the model is compared with (`bench/lib/front_model.tcl`).

| parameter | block run |
|---|---|
| gm_re, gm_im | lna_core and bias, pins driven through 1 F, tank held at vdd: tank current |
| g_core, c_core | the same with the pins held and the tank driven |
| k_in | the 100 ohm source into lna_core, tank held: pin voltage over EMF |
| g_bank, c_bank, g_bit_k, c_bit_k | tank_bank behind its kit buffers at code 0 and at each bit alone |
| g_low, c_low | tank_bank at code 0 with lo_n low, less code 0 |
| g_load, c_load | mixer pair and env_det (off, as in the whole circuit's .ac), each driven at the tank |
| r_coil, l_coil, c_coil | the coil at 10 MHz (series branch) and at the tone (shunt part) |
| k_det, v_sat | env_det with its bias and an idle hold_cmp, driven at the tank with the swing that the best code gives at -30 dBm and 3 dB less, after the search's null |
| v_null, r_det, v_rest | the same run with no tone, with a 10 uA test current into det_out, and before det_en |

The whole-circuit figure that the model is held to is the transistors' gain at 2.44 GHz
over the 32 codes, high mode, from the same kind of .ac as the calib bench's.

## Agreement

The model bench at each corner, from the run of `.ci/run` on a clean clone of 2a600c6 (model
against the whole circuit with lna_core and tank_bank extracted):

| corner | largest difference over the 32 codes | best code, transistors / model |
|---|---|---|
| tt | 0.0074 dB | 14 / 14 |
| ss_cold | 0.0046 dB | 9 / 9 |
| ss_hot | 0.0131 dB | 7 / 7 |
| ff_cold | 0.0094 dB | 23 / 23 |

The gain agrees this closely because a linear network's gain at the tank is exactly the core's
transadmittance over the sum of the admittances there, and the bank's bits are separate
devices in parallel, so their steps add. What is left is the small common-mode part of the
drawn layouts' asymmetry, which a differential admittance does not hold. The detector is less
exact: its level at the best code lies 2.4 to 6.6 % below the calib bench's det_mv, because
the model's square law is fitted at the best code's swing and 3 dB below it, and the
detector block is driven from an ideal tank swing rather than through the tank. The fit's own
error at 6 dB below the best code's swing is 0.13 to 9.4 mV (largest at ss_cold, where the
detector compresses).

## Mismatch sets

model_mc takes the comparator's offset, the detector's tone-off level and each bank bit's
capacitance step from transistor runs at its corner (8, 8 and 16 samples, each its own
instance in one deck with mismatch on), draws 500 dies from those spreads with a fixed seed,
and runs the 500 searches with cal_fsm in d_cosim in one transient. The comparator's spread
comes from one ramp a sample of 17 steps across +-12 mV, in which both holds are refreshed on
every step as in the search. In the run above, every one of the 500 dies at ss_cold and at
ss_hot ends on its own best code (cal_yield_pct 100 at both), with a comparator offset of
1.69 and 1.31 mV mean and 1.59 mV sigma. The 500 searches take about 21 s of ngspice and the
spreads about 6 minutes a corner.
