# Corner-closing runs

Each bench was run once with `signoff sim signoff/corners.toml` at the crossings of the specification's ranges (slow process cold at 1.89 V, fast process hot at 1.71 V, and the passives against the transistors both ways) and at the cases below, on commit 5d4b43a (2026-12-25), made by `make corners`. Figures are from the extracted core with the other blocks as schematics, except the headroom run, which probes the tails by name on the schematic core. A run that failed is listed with its message. Rows that the specification sets at one corner only (f0_typical, power) and the trim's reach rows are not judged here.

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
| ac | slow_cold_high_supply | iref_ua=3.9622<br>f0_mhz=16.187<br>f3db_mhz=17.519<br>peaking_db=0.018781<br>gain_db=-1.5968<br>f0_source_mhz=15.85 |
| ac | fast_hot_low_supply | iref_ua=8.4464<br>f0_mhz=24.084<br>f3db_mhz=29.312<br>peaking_db=0.21794<br>gain_db=-2.0867<br>f0_source_mhz=23.31 |
| ac | slow_low_passives | iref_ua=5.6715<br>f0_mhz=24.344<br>f3db_mhz=28.091<br>peaking_db=0.097074<br>gain_db=-1.6864<br>f0_source_mhz=23.609 |
| ac | fast_high_passives | iref_ua=5.9312<br>f0_mhz=16.591<br>f3db_mhz=19.017<br>peaking_db=0.057368<br>gain_db=-1.8169<br>f0_source_mhz=16.2 |
| hd3 | slow_cold_high_supply | iref_ua=3.9622<br>least_margin=0.27794<br>follower_margin_mv=277.94<br>hd3_dbc=-66.172<br>hd2_dbc=-47.325 |
| hd3 | fast_hot_low_supply | iref_ua=8.4464<br>least_margin=0.066574<br>follower_margin_mv=66.574<br>hd3_dbc=-86.105<br>hd2_dbc=-54.918 |
| hd3 | slow_low_passives | iref_ua=5.6715<br>least_margin=0.20718<br>follower_margin_mv=207.18<br>hd3_dbc=-84.158<br>hd2_dbc=-57.144 |
| hd3 | fast_high_passives | iref_ua=5.9312<br>least_margin=0.17724<br>follower_margin_mv=177.24<br>hd3_dbc=-76.411<br>hd2_dbc=-53.681 |
| noise | slow_cold_high_supply | iref_ua=3.9622<br>vout_uvrms=136.21 |
| noise | fast_hot_low_supply | iref_ua=8.4464<br>vout_uvrms=156.12 |
| noise | slow_low_passives | iref_ua=5.6715<br>vout_uvrms=136.27 |
| noise | fast_high_passives | iref_ua=5.9312<br>vout_uvrms=157.17 |
| step | slow_cold_high_supply | iref_ua=3.9622<br>vstart=0.53593<br>vpeak=0.55352<br>vfinal=0.55258<br>vlate=7.6221e-07<br>overshoot_pct=5.6863<br>ringing_pct=0.0045786 |
| step | fast_hot_low_supply | iref_ua=8.4464<br>vstart=0.49209<br>vpeak=0.50921<br>vfinal=0.50784<br>vlate=2.9017e-06<br>overshoot_pct=8.6592<br>ringing_pct=0.018418 |
| step | slow_low_passives | iref_ua=5.6715<br>vstart=0.48773<br>vpeak=0.50541<br>vfinal=0.50422<br>vlate=1.8687e-06<br>overshoot_pct=7.2367<br>ringing_pct=0.011338 |
| step | fast_high_passives | iref_ua=5.9312<br>vstart=0.5681<br>vpeak=0.5854<br>vfinal=0.58433<br>vlate=8.6395e-07<br>overshoot_pct=6.6197<br>ringing_pct=0.0053231 |
| startup | slow_cold_high_supply | ifinal=3.9622e-06<br>tlow=1.2869e-06<br>thigh=1.9761e-06<br>time_us=1.9761<br>iref_ua=3.9622 |
| startup | fast_hot_low_supply | thigh=none<br>ifinal=8.4464e-06<br>tlow=2.3381e-06<br>time_us=2.3381<br>iref_ua=8.4464 |
| startup | slow_low_passives | thigh=none<br>ifinal=5.6715e-06<br>tlow=1.9064e-06<br>time_us=1.9064<br>iref_ua=5.6715 |
| startup | fast_high_passives | thigh=none<br>ifinal=5.9312e-06<br>tlow=2.3198e-06<br>time_us=2.3198<br>iref_ua=5.9312 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Crossings, test mode at the nominal code

`signoff sim signoff/corners.toml osc --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives --at code=36 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow_cold_high_supply code=36.0 | iref_ua=3.9622<br>f0_mhz=16.187<br>count=201<br>done_us=9.901<br>amplitude_mvpp=100.28<br>start_us=1.3948<br>duty_pct=47.744<br>freq_error_pct=-2.9917 |
| osc | fast_hot_low_supply code=36.0 | iref_ua=8.4464<br>f0_mhz=24.084<br>count=266<br>done_us=9.901<br>amplitude_mvpp=325.43<br>start_us=0.21316<br>duty_pct=49.938<br>freq_error_pct=-13.712 |
| osc | slow_low_passives code=36.0 | iref_ua=5.6715<br>f0_mhz=24.344<br>count=275<br>done_us=9.901<br>amplitude_mvpp=215.52<br>start_us=0.18076<br>duty_pct=47.524<br>freq_error_pct=-11.748 |
| osc | fast_high_passives code=36.0 | iref_ua=5.9312<br>f0_mhz=16.591<br>count=193<br>done_us=9.901<br>amplitude_mvpp=217.92<br>start_us=0.9189<br>duty_pct=50.094<br>freq_error_pct=-9.1176 |

Rows missed:

- row osc_frequency, missed on the schematic: -13.71167 % (at least -2, at most 2) at fast_hot_low_supply code=36.0; 4 values from -13.712 to -2.9917, 4 outside

## Test mode at the ends of the code range

`signoff sim signoff/corners.toml osc --corner slow,fast --at code=0,16,48,63 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow code=16.0 | iref_ua=3.956<br>f0_mhz=11.352<br>count=125<br>done_us=10.001<br>amplitude_mvpp=175.45<br>start_us=0.27813<br>duty_pct=47.32<br>freq_error_pct=-13.972 |
| osc | slow code=48.0 | iref_ua=3.956<br>f0_mhz=19.311<br>count=242<br>done_us=9.901<br>amplitude_mvpp=97.174<br>start_us=0.22137<br>duty_pct=48.323<br>freq_error_pct=-2.0944 |
| osc | slow code=63.0 | iref_ua=3.956<br>f0_mhz=23.836<br>count=302<br>done_us=9.801<br>amplitude_mvpp=87.241<br>start_us=0.21263<br>duty_pct=48.575<br>freq_error_pct=-1.0159 |
| osc | fast code=16.0 | iref_ua=8.4528<br>f0_mhz=18.457<br>count=130<br>done_us=10.001<br>amplitude_mvpp=484.61<br>start_us=0.54494<br>duty_pct=47.635<br>freq_error_pct=-44.975 |
| osc | fast code=48.0 | iref_ua=8.4528<br>f0_mhz=28.393<br>count=337<br>done_us=9.901<br>amplitude_mvpp=318.02<br>start_us=0.13962<br>duty_pct=49.729<br>freq_error_pct=-7.2725 |
| osc | fast code=63.0 | iref_ua=8.4528<br>f0_mhz=32.967<br>count=421<br>done_us=9.801<br>amplitude_mvpp=310.72<br>start_us=0.13612<br>duty_pct=49.459<br>freq_error_pct=-0.23258 |

Failed: osc slow code=0.0: the bench exited with: ngspice reported 'Error: measure  t_last  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/slow_code_0.0/count0.log

Failed: osc fast code=0.0: the bench exited with: ngspice reported 'Error: measure  t_done  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/fast_code_0.0/count0.log

## Input common mode at slow

`signoff sim signoff/corners.toml ac hd3 --corner slow --at vcm_in=0.85,0.95 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| ac | slow vcm_in=0.85 | iref_ua=3.956<br>f0_mhz=15.962<br>f3db_mhz=17.399<br>peaking_db=0.020281<br>gain_db=-1.6418<br>f0_source_mhz=15.648 |
| ac | slow vcm_in=0.95 | iref_ua=3.956<br>f0_mhz=16.065<br>f3db_mhz=17.489<br>peaking_db=0.020472<br>gain_db=-1.6122<br>f0_source_mhz=15.701 |
| hd3 | slow vcm_in=0.85 | iref_ua=3.956<br>least_margin=0.23084<br>follower_margin_mv=230.84<br>hd3_dbc=-66.615<br>hd2_dbc=-46.467 |
| hd3 | slow vcm_in=0.95 | iref_ua=3.956<br>least_margin=0.31357<br>follower_margin_mv=313.57<br>hd3_dbc=-66.618<br>hd2_dbc=-47.422 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Tail headroom at slow, code 63, common mode 0.85 V (schematic core)

`signoff sim signoff/corners.toml headroom --corner slow --at code=63 --at vcm_in=0.85 --samples 0 --schematic`

| Bench | Corner and conditions | Figures |
|---|---|---|
| headroom | slow code=63.0 vcm_in=0.85 | iref_ua=3.956<br>least_ota_a_mv=33.762<br>least_ota_b_mv=33.762<br>least_dac_mv=196.72<br>least_bias_mv=342.14<br>least_tail_a=0.038022<br>least_tail_b=0.037629<br>tail_margin_mv=37.629<br>hd3_dbc=-69.677<br>hd2_dbc=-63.676 |

## Bias and DAC alone over supply and temperature

`signoff sim signoff/corners.toml biasdac --corner tt,slow,fast --at vdd=1.71,1.8,1.89 --at temp=-40,27,85`

| Bench | Corner and conditions | Figures |
|---|---|---|
| biasdac | tt temp=-40.0 vdd=1.71 | iref_ua=4.6811<br>ifol_ua=3.6694<br>ibias36_ua=11.143<br>ibias0_ua=4.6802<br>ibias63_ua=21.356 |
| biasdac | tt temp=-40.0 vdd=1.8 | iref_ua=4.6845<br>ifol_ua=3.6719<br>ibias36_ua=11.158<br>ibias0_ua=4.6864<br>ibias63_ua=21.385 |
| biasdac | tt temp=-40.0 vdd=1.89 | iref_ua=4.6877<br>ifol_ua=3.6743<br>ibias36_ua=11.172<br>ibias0_ua=4.6923<br>ibias63_ua=21.412 |
| biasdac | tt temp=27.0 vdd=1.71 | iref_ua=5.9033<br>ifol_ua=4.6285<br>ibias36_ua=14.062<br>ibias0_ua=5.9058<br>ibias63_ua=26.949 |
| biasdac | tt temp=27.0 vdd=1.8 | iref_ua=5.9063<br>ifol_ua=4.6307<br>ibias36_ua=14.075<br>ibias0_ua=5.9114<br>ibias63_ua=26.975 |
| biasdac | tt temp=27.0 vdd=1.89 | iref_ua=5.9091<br>ifol_ua=4.6327<br>ibias36_ua=14.087<br>ibias0_ua=5.9166<br>ibias63_ua=27 |
| biasdac | tt temp=85.0 vdd=1.71 | iref_ua=6.9456<br>ifol_ua=5.4467<br>ibias36_ua=16.55<br>ibias0_ua=6.9512<br>ibias63_ua=31.716 |
| biasdac | tt temp=85.0 vdd=1.8 | iref_ua=6.9485<br>ifol_ua=5.4488<br>ibias36_ua=16.562<br>ibias0_ua=6.9565<br>ibias63_ua=31.742 |
| biasdac | tt temp=85.0 vdd=1.89 | iref_ua=6.9512<br>ifol_ua=5.4507<br>ibias36_ua=16.574<br>ibias0_ua=6.9616<br>ibias63_ua=31.766 |
| biasdac | slow temp=-40.0 vdd=1.71 | iref_ua=3.956<br>ifol_ua=3.0956<br>ibias36_ua=9.4163<br>ibias0_ua=3.9549<br>ibias63_ua=18.046 |
| biasdac | slow temp=-40.0 vdd=1.8 | iref_ua=3.9592<br>ifol_ua=3.098<br>ibias36_ua=9.43<br>ibias0_ua=3.9606<br>ibias63_ua=18.073 |
| biasdac | slow temp=-40.0 vdd=1.89 | iref_ua=3.9622<br>ifol_ua=3.1002<br>ibias36_ua=9.443<br>ibias0_ua=3.9661<br>ibias63_ua=18.098 |
| biasdac | slow temp=27.0 vdd=1.71 | iref_ua=5.0241<br>ifol_ua=3.9329<br>ibias36_ua=11.967<br>ibias0_ua=5.0261<br>ibias63_ua=22.935 |
| biasdac | slow temp=27.0 vdd=1.8 | iref_ua=5.0267<br>ifol_ua=3.9348<br>ibias36_ua=11.979<br>ibias0_ua=5.0312<br>ibias63_ua=22.959 |
| biasdac | slow temp=27.0 vdd=1.89 | iref_ua=5.0293<br>ifol_ua=3.9366<br>ibias36_ua=11.991<br>ibias0_ua=5.036<br>ibias63_ua=22.981 |
| biasdac | slow temp=85.0 vdd=1.71 | iref_ua=5.9353<br>ifol_ua=4.6474<br>ibias36_ua=14.143<br>ibias0_ua=5.9403<br>ibias63_ua=27.106 |
| biasdac | slow temp=85.0 vdd=1.8 | iref_ua=5.9378<br>ifol_ua=4.6492<br>ibias36_ua=14.155<br>ibias0_ua=5.9451<br>ibias63_ua=27.129 |
| biasdac | slow temp=85.0 vdd=1.89 | iref_ua=5.9402<br>ifol_ua=4.6509<br>ibias36_ua=14.166<br>ibias0_ua=5.9497<br>ibias63_ua=27.151 |
| biasdac | fast temp=-40.0 vdd=1.71 | iref_ua=5.7475<br>ifol_ua=4.5125<br>ibias36_ua=13.683<br>ibias0_ua=5.7469<br>ibias63_ua=26.223 |
| biasdac | fast temp=-40.0 vdd=1.8 | iref_ua=5.7513<br>ifol_ua=4.5153<br>ibias36_ua=13.699<br>ibias0_ua=5.7537<br>ibias63_ua=26.255 |
| biasdac | fast temp=-40.0 vdd=1.89 | iref_ua=5.7548<br>ifol_ua=4.5179<br>ibias36_ua=13.715<br>ibias0_ua=5.7602<br>ibias63_ua=26.285 |
| biasdac | fast temp=27.0 vdd=1.71 | iref_ua=7.2049<br>ifol_ua=5.6574<br>ibias36_ua=17.161<br>ibias0_ua=7.2078<br>ibias63_ua=32.89 |
| biasdac | fast temp=27.0 vdd=1.8 | iref_ua=7.2082<br>ifol_ua=5.6598<br>ibias36_ua=17.176<br>ibias0_ua=7.214<br>ibias63_ua=32.919 |
| biasdac | fast temp=27.0 vdd=1.89 | iref_ua=7.2114<br>ifol_ua=5.6621<br>ibias36_ua=17.19<br>ibias0_ua=7.2199<br>ibias63_ua=32.947 |
| biasdac | fast temp=85.0 vdd=1.71 | iref_ua=8.4464<br>ifol_ua=6.6332<br>ibias36_ua=20.121<br>ibias0_ua=8.4528<br>ibias63_ua=38.553 |
| biasdac | fast temp=85.0 vdd=1.8 | iref_ua=8.4497<br>ifol_ua=6.6356<br>ibias36_ua=20.136<br>ibias0_ua=8.4589<br>ibias63_ua=38.582 |
| biasdac | fast temp=85.0 vdd=1.89 | iref_ua=8.4528<br>ifol_ua=6.6378<br>ibias36_ua=20.149<br>ibias0_ua=8.4646<br>ibias63_ua=38.609 |

