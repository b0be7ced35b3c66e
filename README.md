# dulcet-biquad

dulcet-biquad is a self-calibrating gm-C bandpass biquad for the low-IF channel filter of a battery-powered
radio, in IHP SG13G2 with sg13_lv devices at 1.2 V. At enable a state machine tunes its centre frequency to a
1 MHz reference and its Q to a pin-selected target, then releases the signal path. Q is set by the ratio of the
gB and gq tails alone, because gA is tied to the frequency tail (the technique of *gm-C filter for communications
applications with adaptive tuning of the quality factor Q independent of the centre-frequency tuning*, section III).

The design is a first cut in progress. No figure of the specification has been measured yet on the whole
circuit, and every row stands in `signoff/pending`.

## Commands

    make demo    # whole-circuit calibration at the typical corner
    make test    # what CI runs: builds the logic, runs the unit tests and `signoff run`

`signoff` is a tool the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

The logic runs inside ngspice through d_cosim with Icarus Verilog (`build/logic/dulcet_cal.vvp`, built by `make logic`).
