# Corner-closing runs

Each bench was run once with `signoff sim signoff/corners.toml` at the crossings of the specification's ranges (slow process cold at 1.89 V, fast process hot at 1.71 V, and the passives against the transistors both ways) and at the cases below, on commit 58cca60 (2026-12-25), made by `make corners`. Figures are from the extracted core with the other blocks as schematics, except the headroom run, which probes the tails by name on the schematic core. A run that failed is listed with its message. Rows that the specification sets at one corner only (f0_typical, power) and the trim's reach rows are not judged here.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.89 V | -40 C | high |
| fast_hot_low_supply | ff | 1.71 V | 85 C | low |
| slow_low_passives | ss | 1.71 V | -40 C | low |
| fast_high_passives | ff | 1.89 V | 85 C | high |

## Crossings, normal mode

`signoff sim signoff/corners.toml ac step hd3 noise startup --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| ac | slow_cold_high_supply | iref_ua=3.8793<br>f0_mhz=16.255<br>f3db_mhz=18.66<br>peaking_db=0.025372<br>gain_db=-1.6316 |
| ac | fast_hot_low_supply | iref_ua=8.2864<br>f0_mhz=23.97<br>f3db_mhz=31.104<br>peaking_db=0.37367<br>gain_db=-2.1201 |
| ac | slow_low_passives | iref_ua=5.5543<br>f0_mhz=24.227<br>f3db_mhz=29.571<br>peaking_db=0.10591<br>gain_db=-1.7156 |
| ac | fast_high_passives | iref_ua=5.8177<br>f0_mhz=16.742<br>f3db_mhz=20.474<br>peaking_db=0.14389<br>gain_db=-1.8479 |
| hd3 | slow_cold_high_supply | iref_ua=3.8793<br>least_margin=0.27831<br>follower_margin_mv=278.31<br>hd3_dbc=-69.712<br>hd2_dbc=-45.953 |
| hd3 | fast_hot_low_supply | iref_ua=8.2864<br>least_margin=0.066473<br>follower_margin_mv=66.473<br>hd3_dbc=-72.352<br>hd2_dbc=-56.31 |
| hd3 | slow_low_passives | iref_ua=5.5543<br>least_margin=0.20795<br>follower_margin_mv=207.95<br>hd3_dbc=-79.773<br>hd2_dbc=-53.964 |
| hd3 | fast_high_passives | iref_ua=5.8177<br>least_margin=0.17696<br>follower_margin_mv=176.96<br>hd3_dbc=-84.168<br>hd2_dbc=-51.21 |
| noise | slow_cold_high_supply | iref_ua=3.8793<br>vout_uvrms=141.72 |
| noise | fast_hot_low_supply | iref_ua=8.2864<br>vout_uvrms=159.76 |
| noise | slow_low_passives | iref_ua=5.5543<br>vout_uvrms=141.56 |
| noise | fast_high_passives | iref_ua=5.8177<br>vout_uvrms=162.21 |
| step | slow_cold_high_supply | iref_ua=3.8793<br>vstart=0.53605<br>vpeak=0.55374<br>vfinal=0.5527<br>vlate=7.6704e-07<br>overshoot_pct=6.285<br>ringing_pct=0.0046075 |
| step | fast_hot_low_supply | iref_ua=8.2864<br>vstart=0.49187<br>vpeak=0.50913<br>vfinal=0.50761<br>vlate=2.8919e-06<br>overshoot_pct=9.6938<br>ringing_pct=0.018379 |
| step | slow_low_passives | iref_ua=5.5543<br>vstart=0.48784<br>vpeak=0.50553<br>vfinal=0.50432<br>vlate=1.8625e-06<br>overshoot_pct=7.3234<br>ringing_pct=0.011303 |
| step | fast_high_passives | iref_ua=5.8177<br>vstart=0.56799<br>vpeak=0.58548<br>vfinal=0.58423<br>vlate=8.527e-07<br>overshoot_pct=7.7019<br>ringing_pct=0.0052531 |
| startup | slow_cold_high_supply | ifinal=3.8794e-06<br>tlow=1.2862e-06<br>thigh=1.9672e-06<br>time_us=1.9672<br>iref_ua=3.8794 |
| startup | fast_hot_low_supply | thigh=none<br>ifinal=8.2864e-06<br>tlow=2.2998e-06<br>time_us=2.2998<br>iref_ua=8.2864 |
| startup | slow_low_passives | thigh=none<br>ifinal=5.5543e-06<br>tlow=1.867e-06<br>time_us=1.867<br>iref_ua=5.5543 |
| startup | fast_high_passives | thigh=none<br>ifinal=5.8177e-06<br>tlow=2.2711e-06<br>time_us=2.2711<br>iref_ua=5.8177 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Crossings, test mode at the nominal code

`signoff sim signoff/corners.toml osc --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives --at code=36 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow_cold_high_supply code=36.0 | iref_ua=3.8793<br>f0_mhz=16.255<br>count=206<br>done_us=9.901<br>amplitude_mvpp=102.59<br>start_us=1.9014<br>duty_pct=50.581<br>freq_error_pct=-0.99018 |
| osc | fast_hot_low_supply code=36.0 | iref_ua=8.2864<br>f0_mhz=23.97<br>count=268<br>done_us=9.901<br>amplitude_mvpp=338.5<br>start_us=0.45587<br>duty_pct=48.736<br>freq_error_pct=-12.651 |
| osc | slow_low_passives code=36.0 | iref_ua=5.5543<br>f0_mhz=24.227<br>count=280<br>done_us=9.901<br>amplitude_mvpp=220.45<br>start_us=0.53987<br>duty_pct=51.799<br>freq_error_pct=-9.7085 |
| osc | fast_high_passives code=36.0 | iref_ua=5.8177<br>f0_mhz=16.742<br>count=193<br>done_us=9.901<br>amplitude_mvpp=239.32<br>start_us=1.6884<br>duty_pct=47.615<br>freq_error_pct=-9.9362 |

Rows missed:

- row osc_frequency, missed on the schematic: -12.65123 % (at least -2, at most 2) at fast_hot_low_supply code=36.0; 4 values from -12.651 to -0.99018, 3 outside

## Test mode at the ends of the code range

`signoff sim signoff/corners.toml osc --corner slow,fast --at code=0,16,48,63 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow code=16.0 | iref_ua=3.8755<br>f0_mhz=11.34<br>count=123<br>done_us=10.001<br>amplitude_mvpp=189.86<br>start_us=0.72511<br>duty_pct=51.888<br>freq_error_pct=-15.26 |
| osc | slow code=48.0 | iref_ua=3.8755<br>f0_mhz=19.394<br>count=251<br>done_us=9.901<br>amplitude_mvpp=96.382<br>start_us=0.72788<br>duty_pct=54.137<br>freq_error_pct=1.1095 |
| osc | slow code=63.0 | iref_ua=3.8755<br>f0_mhz=23.93<br>count=314<br>done_us=9.801<br>amplitude_mvpp=85.59<br>start_us=0.78387<br>duty_pct=55.25<br>freq_error_pct=2.5138 |
| osc | fast code=48.0 | iref_ua=8.2901<br>f0_mhz=28.358<br>count=345<br>done_us=9.901<br>amplitude_mvpp=328.61<br>start_us=0.36488<br>duty_pct=48.918<br>freq_error_pct=-4.9551 |
| osc | fast code=63.0 | iref_ua=8.2901<br>f0_mhz=32.496<br>count=438<br>done_us=9.801<br>amplitude_mvpp=310.53<br>start_us=0.41163<br>duty_pct=50.391<br>freq_error_pct=5.3027 |

Failed: osc slow code=0.0: the bench exited with: ngspice reported 'Error: measure  t_last  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/slow_code_0.0/count0.log

Failed: osc fast code=0.0: the bench exited with: ngspice reported 'Error: measure  t_done  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/fast_code_0.0/count0.log

Failed: osc fast code=16.0: the bench exited with: ngspice reported 'Error: measure  t_done  when(WHEN) : out of interval' in count16; see build/corners/run3/spec/osc/fast_code_16.0/count16.log

## Input common mode at slow

`signoff sim signoff/corners.toml ac hd3 --corner slow --at vcm_in=0.85,0.95 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| ac | slow vcm_in=0.85 | iref_ua=3.8755<br>f0_mhz=16.052<br>f3db_mhz=18.479<br>peaking_db=0.0031055<br>gain_db=-1.6864 |
| ac | slow vcm_in=0.95 | iref_ua=3.8755<br>f0_mhz=16.094<br>f3db_mhz=18.586<br>peaking_db=0.018364<br>gain_db=-1.6524 |
| hd3 | slow vcm_in=0.85 | iref_ua=3.8755<br>least_margin=0.23116<br>follower_margin_mv=231.16<br>hd3_dbc=-67.965<br>hd2_dbc=-44.697 |
| hd3 | slow vcm_in=0.95 | iref_ua=3.8755<br>least_margin=0.31387<br>follower_margin_mv=313.87<br>hd3_dbc=-70.22<br>hd2_dbc=-46.677 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Tail headroom at slow, code 63, common mode 0.85 V (schematic core)

`signoff sim signoff/corners.toml headroom --corner slow --at code=63 --at vcm_in=0.85 --samples 0 --schematic`

| Bench | Corner and conditions | Figures |
|---|---|---|
| headroom | slow code=63.0 vcm_in=0.85 | iref_ua=3.8755<br>least_tail_a=0.040202<br>least_tail_b=0.039736<br>tail_margin_mv=39.736<br>hd3_dbc=-64.614<br>hd2_dbc=-52.558 |

## Bias and DAC alone over supply and temperature

`signoff sim signoff/corners.toml biasdac --corner tt,slow,fast --at vdd=1.71,1.8,1.89 --at temp=-40,27,85`

| Bench | Corner and conditions | Figures |
|---|---|---|
| biasdac | tt temp=-40.0 vdd=1.71 | iref_ua=4.5854<br>ifol_ua=3.6678<br>ibias36_ua=11.156<br>ibias0_ua=4.5844<br>ibias63_ua=21.743 |
| biasdac | tt temp=-40.0 vdd=1.8 | iref_ua=4.5875<br>ifol_ua=3.6693<br>ibias36_ua=11.167<br>ibias0_ua=4.5891<br>ibias63_ua=21.764 |
| biasdac | tt temp=-40.0 vdd=1.89 | iref_ua=4.5895<br>ifol_ua=3.6708<br>ibias36_ua=11.178<br>ibias0_ua=4.5934<br>ibias63_ua=21.785 |
| biasdac | tt temp=27.0 vdd=1.71 | iref_ua=5.7833<br>ifol_ua=4.6268<br>ibias36_ua=14.079<br>ibias0_ua=5.7854<br>ibias63_ua=27.438 |
| biasdac | tt temp=27.0 vdd=1.8 | iref_ua=5.7849<br>ifol_ua=4.628<br>ibias36_ua=14.088<br>ibias0_ua=5.7892<br>ibias63_ua=27.457 |
| biasdac | tt temp=27.0 vdd=1.89 | iref_ua=5.7865<br>ifol_ua=4.6291<br>ibias36_ua=14.097<br>ibias0_ua=5.7929<br>ibias63_ua=27.473 |
| biasdac | tt temp=85.0 vdd=1.71 | iref_ua=6.8082<br>ifol_ua=5.4474<br>ibias36_ua=16.585<br>ibias0_ua=6.8158<br>ibias63_ua=32.317 |
| biasdac | tt temp=85.0 vdd=1.8 | iref_ua=6.8097<br>ifol_ua=5.4485<br>ibias36_ua=16.594<br>ibias0_ua=6.8196<br>ibias63_ua=32.335 |
| biasdac | tt temp=85.0 vdd=1.89 | iref_ua=6.8112<br>ifol_ua=5.4495<br>ibias36_ua=16.602<br>ibias0_ua=6.8231<br>ibias63_ua=32.352 |
| biasdac | slow temp=-40.0 vdd=1.71 | iref_ua=3.8756<br>ifol_ua=3.0948<br>ibias36_ua=9.4281<br>ibias0_ua=3.8743<br>ibias63_ua=18.375 |
| biasdac | slow temp=-40.0 vdd=1.8 | iref_ua=3.8775<br>ifol_ua=3.0962<br>ibias36_ua=9.4383<br>ibias0_ua=3.8785<br>ibias63_ua=18.395 |
| biasdac | slow temp=-40.0 vdd=1.89 | iref_ua=3.8793<br>ifol_ua=3.0976<br>ibias36_ua=9.4478<br>ibias0_ua=3.8825<br>ibias63_ua=18.413 |
| biasdac | slow temp=27.0 vdd=1.71 | iref_ua=4.9221<br>ifol_ua=3.9318<br>ibias36_ua=11.982<br>ibias0_ua=4.9237<br>ibias63_ua=23.351 |
| biasdac | slow temp=27.0 vdd=1.8 | iref_ua=4.9236<br>ifol_ua=3.9329<br>ibias36_ua=11.99<br>ibias0_ua=4.9271<br>ibias63_ua=23.368 |
| biasdac | slow temp=27.0 vdd=1.89 | iref_ua=4.9249<br>ifol_ua=3.9339<br>ibias36_ua=11.998<br>ibias0_ua=4.9304<br>ibias63_ua=23.383 |
| biasdac | slow temp=85.0 vdd=1.71 | iref_ua=5.8166<br>ifol_ua=4.6472<br>ibias36_ua=14.167<br>ibias0_ua=5.822<br>ibias63_ua=27.609 |
| biasdac | slow temp=85.0 vdd=1.8 | iref_ua=5.8179<br>ifol_ua=4.6482<br>ibias36_ua=14.175<br>ibias0_ua=5.8252<br>ibias63_ua=27.624 |
| biasdac | slow temp=85.0 vdd=1.89 | iref_ua=5.8191<br>ifol_ua=4.6491<br>ibias36_ua=14.182<br>ibias0_ua=5.8282<br>ibias63_ua=27.638 |
| biasdac | fast temp=-40.0 vdd=1.71 | iref_ua=5.6298<br>ifol_ua=4.51<br>ibias36_ua=13.698<br>ibias0_ua=5.6289<br>ibias63_ua=26.696 |
| biasdac | fast temp=-40.0 vdd=1.8 | iref_ua=5.6321<br>ifol_ua=4.5118<br>ibias36_ua=13.711<br>ibias0_ua=5.6341<br>ibias63_ua=26.721 |
| biasdac | fast temp=-40.0 vdd=1.89 | iref_ua=5.6344<br>ifol_ua=4.5134<br>ibias36_ua=13.722<br>ibias0_ua=5.639<br>ibias63_ua=26.744 |
| biasdac | fast temp=27.0 vdd=1.71 | iref_ua=7.0585<br>ifol_ua=5.655<br>ibias36_ua=17.183<br>ibias0_ua=7.0611<br>ibias63_ua=33.487 |
| biasdac | fast temp=27.0 vdd=1.8 | iref_ua=7.0604<br>ifol_ua=5.6564<br>ibias36_ua=17.194<br>ibias0_ua=7.0657<br>ibias63_ua=33.509 |
| biasdac | fast temp=27.0 vdd=1.89 | iref_ua=7.0623<br>ifol_ua=5.6578<br>ibias36_ua=17.204<br>ibias0_ua=7.0698<br>ibias63_ua=33.529 |
| biasdac | fast temp=85.0 vdd=1.71 | iref_ua=8.2864<br>ifol_ua=6.6391<br>ibias36_ua=20.191<br>ibias0_ua=8.2993<br>ibias63_ua=39.331 |
| biasdac | fast temp=85.0 vdd=1.8 | iref_ua=8.2883<br>ifol_ua=6.6406<br>ibias36_ua=20.202<br>ibias0_ua=8.304<br>ibias63_ua=39.354 |
| biasdac | fast temp=85.0 vdd=1.89 | iref_ua=8.2901<br>ifol_ua=6.6419<br>ibias36_ua=20.212<br>ibias0_ua=8.3083<br>ibias63_ua=39.374 |

