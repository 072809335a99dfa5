# feltank

feltank is a 2.4 GHz digitally tuned LC oscillator for SKY130. Its resonator is a series-connected
two-port transformer (two 0.53 nH windings at k = 0.9), tuned by a 4-bit switched MIM bank, and a
complementary cross-coupled pair sustains it from a binary-weighted PMOS tail DAC. After enable, a
4-bit successive-approximation search sets the tail code so that the differential peak amplitude
meets a 0.5 V reference through a peak detector, and then raises done. A CML buffer drives the
differential clock output.

```
            iref    amp_ref                        cal_clk   en
             |        |                               |      |
          +------+    |                        +-------------------+
          | bias |    |         comp           |     sar_cal       |
          +------+    |   +-------------+ <--- | synchroniser, SAR |---> done
           |   |      |   | comparator  |      +-------------------+
           |   |   +---------------+    |              | code[3:0]
           |   |   | peak_detector |----+              v
           |   |   +---------------+           +------------+
           |   |         ^                     |  tail_dac  | <-- band[3:0]
           |   +---------|-------------------->+------------+
           |             |                           | tail
           |      tankp  |  tankn              +------------+
           |   +---------+------+--------------|    pair    |
           |   |                |              +------------+
           |   |   resonator    |              +------------+
           |   |  (transformer) |--------------|  cap_bank  | <-- band[3:0]
           |   +----------------+              +------------+
           |             |
           |      +------------+
           +----->| cml_buffer |---> outp, outn
                  +------------+
```

## Results

Every figure below is from the schematic, with the resonator as its lumped model, in the sign-off run
`signoff run signoff/feltank.toml` of 2026-12-23 (sign-off run 1). Amplitude and done time are the
worst of the nominal run and four mismatch samples at each corner.

| figure | limit | worst | at |
|---|---|---|---|
| frequency at band code 15 | at most 2.25 GHz | 2.2149 GHz | ff_cold |
| frequency at band code 0 | at least 2.55 GHz | 2.6793 GHz | ss_hot |
| start-up to 90%, mid band, tail code 1000 | at most 30 ns | 27.6 ns | ss_cold |
| calibrated amplitude, typical | 0.85 to 1.15 V | 0.940 V | tt |
| calibrated amplitude, every corner with mismatch | 0.85 to 1.15 V | 0.880 V | ff_hot, sample 4 |
| done after enable | at most 250 ns | 199.8 ns | ss_cold |
| power after calibration | at most 16 mW | 9.05 mW | tt |
| supply pushing, mid band | at most 40 MHz/V | 13.3 MHz/V | ss_hot |
| phase noise at 1 MHz (model) | at most -110 dBc/Hz | not built yet | |

At typical the search ends at tail code 3, with the tank at 2.353 GHz and 0.528 V differential peak
at the buffer output (sign-off run 1). The rows that are not met yet, and the parts not built yet,
are listed in signoff/pending.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| iref | input | 100 uA reference current, sunk by the IP |
| amp_ref | input | 0.5 V amplitude reference |
| cal_clk | input | 50 MHz calibration clock |
| en | input | enable, active high; low resets the search to code 1000 |
| band[3:0] | input | band code, 0 is the highest frequency |
| outp, outn | output | buffered differential clock |
| code[3:0] | output | tail code chosen by the search |
| done | output | high once the search has ended |

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
Verilator and the SKY130 kit under PDK_ROOT. Only a run that ends SIGNOFF PASS is signed off.

The main job builds the cosimulation library and calibrates the whole circuit at typical, printing
amplitude, final code, done time, frequency and power:

    make calibrate

The tests of the measurement code, the known-answer test among them:

    make test

CI (.ci/run) installs what it uses, runs `make test`, runs `signoff run` on each configuration in
signoff/ and prints signoff/pending.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the core, the analog top and the top level |
| rtl/ | the SAR search and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| scripts/ | measurement code used by the post scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement code, their decks and the planted faults |
| doc/ | design review and design notes |
