# The model (for the datasheet)

The model (`model/bazring_model.py`, numpy and scipy) builds the window code from three
parts. The ring frequency is a cubic in VIN - 0.35 V (four parameters a corner), fitted by
least squares (`model/fit.py`) to the nine-point grid VIN = 0.15..0.55 V in 0.05 V steps
that the model bench simulates on the whole analog chain with the extracted ring core
and restore, kicked and measured as the inl bench's runs. The counter is quantised:
the phase in cycles is the integral of f(VIN + vn) over time, and each code is
floor(phase) sampled every 2 us and differenced. The noise vn is seeded Gaussian noise
(seed 7) with the input-referred spectrum that .noise gives at that corner: the V-to-I
and mirror output noise at the legs' gate line, referred to VIN through the chain's DC
gain, plus one ring stage's noise at its switching point (jitter, v_n over the slope,
as white frequency noise, and its legs' slow noise). The fit is checked against fresh
transistor runs at five held-out inputs, 0.175, 0.225, 0.325, 0.425 and 0.525 V [R4].
The SNDR is that of 4096 codes of a -1 dBFS tone (full scale 0.15..0.55 V) of 83 cycles
in 4096 windows (10.13 kHz), coherent, with no window [R5], over the whole 250 kHz band,
with the noise estimate in. The noise figure is an estimate from .noise, input-referred,
122 Hz (the record's first bin) to 250 kHz, the worst of VIN 0.15, 0.35 and 0.55 V.

| corner | model_err_pct (limit 1.5 %) | sndr_db (38 dB; 42 dB stretch) | without noise | noise_uvrms (150 stretch) | run time |
|---|---|---|---|---|---|
| tt | 0.0014 | 45.18 | 46.09 | 297.7 | 6.9 min |
| ss_cold | 0.0119 | 45.24 | 46.23 | 303.2 | 6.5 min |
| ff_hot | 0.0160 | 44.69 | 45.23 | 285.7 | 7.4 min |

The largest spur at tt is the second harmonic at -49.8 dBFS (the ring's bow); the rest
is quantisation (1/6 count^2 after differencing) and noise. Of the 298 uVrms at tt (VIN
0.55 V), 291 uV is the V-to-I and mirror, nearly all flicker of the mirror's PMOS input
and the ring's NMOS replica (doc/failures.md, Model); one stage's jitter is 3.3 to 14.7 ps
rms a period, 13 to 22 uVrms at the input.

Commands (each corner run alone, two ngspice processes; the run times above):

    signoff sim signoff/bazring.toml model --corner tt --samples 0 -j 2 --out build/signoff/h_model
    signoff sim signoff/bazring.toml model --corner ss_cold --samples 0 -j 2 --out build/signoff/h_model_ss
    signoff sim signoff/bazring.toml model --corner ff_hot --samples 0 -j 2 --out build/signoff/h_model_ff
    make model-fit RUN="build/signoff/h_model build/signoff/h_model_ss build/signoff/h_model_ff"
    make model-test

The first three print the figures; each writes grid.csv, fit.json, spectrum.csv,
codes.txt and noise.csv into its run folder (build/signoff/h_model/spec/model/tt/ and
so on). The fourth writes the committed model/fit.json from those grids; the fifth runs
the model's own tests. In a whole run (`signoff run signoff/bazring.toml`) the model
bench runs at the three corners with the rest, and `make model-fit` (RUN defaults to
build/signoff/bazring) takes its grids.

The planted fault tests/faults/follower_narrow.patch (the V-to-I's follower 0.4 um wide in
place of 4 um; `[[fault]]` on the row sndr) clips the current, and the tone, at the top
of the range. On a patched copy, `signoff sim signoff/bazring.toml model --corner CORNER
--samples 0 -j 2` gave sndr_db -27.8 dB at ss_cold, -12.4 dB at tt and 17.0 dB at ff_hot
(9.7, 14.7 and 17.2 dB without noise: where the chain has no gain left, its
input-referred noise grows without bound), so the row sndr fails at every corner;
model_err_pct 2.73 %, 2.05 % and 1.20 % (model_match fails at ss_cold and tt only).
