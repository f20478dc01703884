# Corner-closing runs

Each bench was run once with `signoff sim signoff/corners.toml` at the crossings of the specification's ranges (slow process cold at 1.89 V, fast process hot at 1.71 V, and the passives against the transistors both ways) and at the cases below, on commit ff9cafe (2026-12-25), made by `make corners`. Figures are from the extracted core with the other blocks as schematics, except the headroom run, which probes the tails by name on the schematic core. A run that failed is listed with its message. Rows that the specification sets at one corner only (f0_typical, power) and the trim's reach rows are not judged here.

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
| ac | slow_cold_high_supply | iref_ua=3.9604<br>f0_mhz=16.244<br>f3db_mhz=18.648<br>peaking_db=0.025302<br>gain_db=-1.6316 |
| ac | fast_hot_low_supply | iref_ua=8.4574<br>f0_mhz=23.974<br>f3db_mhz=31.112<br>peaking_db=0.37379<br>gain_db=-2.1201 |
| ac | slow_low_passives | iref_ua=5.6705<br>f0_mhz=24.212<br>f3db_mhz=29.552<br>peaking_db=0.10577<br>gain_db=-1.7156 |
| ac | fast_high_passives | iref_ua=5.9378<br>f0_mhz=16.739<br>f3db_mhz=20.471<br>peaking_db=0.14381<br>gain_db=-1.8479 |
| hd3 | slow_cold_high_supply | iref_ua=3.9604<br>least_margin=0.27831<br>follower_margin_mv=278.31<br>hd3_dbc=-69.658<br>hd2_dbc=-45.946 |
| hd3 | fast_hot_low_supply | iref_ua=8.4574<br>least_margin=0.066473<br>follower_margin_mv=66.473<br>hd3_dbc=-72.341<br>hd2_dbc=-56.318 |
| hd3 | slow_low_passives | iref_ua=5.6705<br>least_margin=0.20795<br>follower_margin_mv=207.95<br>hd3_dbc=-79.785<br>hd2_dbc=-53.963 |
| hd3 | fast_high_passives | iref_ua=5.9378<br>least_margin=0.17696<br>follower_margin_mv=176.96<br>hd3_dbc=-84.111<br>hd2_dbc=-51.215 |
| noise | slow_cold_high_supply | iref_ua=3.9604<br>vout_uvrms=141.74 |
| noise | fast_hot_low_supply | iref_ua=8.4574<br>vout_uvrms=159.76 |
| noise | slow_low_passives | iref_ua=5.6705<br>vout_uvrms=141.59 |
| noise | fast_high_passives | iref_ua=5.9378<br>vout_uvrms=162.22 |
| step | slow_cold_high_supply | iref_ua=3.9604<br>vstart=0.53605<br>vpeak=0.55374<br>vfinal=0.5527<br>vlate=7.6711e-07<br>overshoot_pct=6.2838<br>ringing_pct=0.0046079 |
| step | fast_hot_low_supply | iref_ua=8.4574<br>vstart=0.49187<br>vpeak=0.50913<br>vfinal=0.50761<br>vlate=2.8919e-06<br>overshoot_pct=9.6958<br>ringing_pct=0.018379 |
| step | slow_low_passives | iref_ua=5.6705<br>vstart=0.48784<br>vpeak=0.50553<br>vfinal=0.50432<br>vlate=1.8626e-06<br>overshoot_pct=7.3222<br>ringing_pct=0.011303 |
| step | fast_high_passives | iref_ua=5.9378<br>vstart=0.56799<br>vpeak=0.58548<br>vfinal=0.58423<br>vlate=8.5273e-07<br>overshoot_pct=7.7013<br>ringing_pct=0.0052533 |
| startup | slow_cold_high_supply | ifinal=3.9604e-06<br>tlow=1.2888e-06<br>thigh=1.9648e-06<br>time_us=1.9648<br>iref_ua=3.9604 |
| startup | fast_hot_low_supply | thigh=none<br>ifinal=8.4574e-06<br>tlow=2.3077e-06<br>time_us=2.3077<br>iref_ua=8.4574 |
| startup | slow_low_passives | thigh=none<br>ifinal=5.6705e-06<br>tlow=1.8799e-06<br>time_us=1.8799<br>iref_ua=5.6705 |
| startup | fast_high_passives | thigh=none<br>ifinal=5.9378e-06<br>tlow=2.2795e-06<br>time_us=2.2795<br>iref_ua=5.9378 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Crossings, test mode at the nominal code

`signoff sim signoff/corners.toml osc --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives --at code=36 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow_cold_high_supply code=36.0 | iref_ua=3.9604<br>f0_mhz=16.244<br>count=205<br>done_us=9.901<br>amplitude_mvpp=102.91<br>start_us=1.5907<br>duty_pct=50.56<br>freq_error_pct=-1.4071 |
| osc | fast_hot_low_supply code=36.0 | iref_ua=8.4574<br>f0_mhz=23.974<br>count=267<br>done_us=9.801<br>amplitude_mvpp=338.88<br>start_us=0.43138<br>duty_pct=48.843<br>freq_error_pct=-12.993 |
| osc | slow_low_passives code=36.0 | iref_ua=5.6705<br>f0_mhz=24.212<br>count=280<br>done_us=9.9009<br>amplitude_mvpp=220.74<br>start_us=0.51638<br>duty_pct=51.783<br>freq_error_pct=-9.6526 |
| osc | fast_high_passives code=36.0 | iref_ua=5.9378<br>f0_mhz=16.739<br>count=193<br>done_us=9.901<br>amplitude_mvpp=239.72<br>start_us=1.4301<br>duty_pct=47.544<br>freq_error_pct=-9.9227 |

Rows missed:

- row osc_frequency, missed on the schematic: -12.99277 % (at least -2, at most 2) at fast_hot_low_supply code=36.0; 4 values from -12.993 to -1.4071, 3 outside

## Test mode at the ends of the code range

`signoff sim signoff/corners.toml osc --corner slow,fast --at code=0,16,48,63 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| osc | slow code=16.0 | iref_ua=3.9566<br>f0_mhz=11.434<br>count=125<br>done_us=10.001<br>amplitude_mvpp=187.3<br>start_us=0.69505<br>duty_pct=51.884<br>freq_error_pct=-14.593 |
| osc | slow code=48.0 | iref_ua=3.9566<br>f0_mhz=19.299<br>count=248<br>done_us=9.901<br>amplitude_mvpp=96.971<br>start_us=0.69912<br>duty_pct=54.199<br>freq_error_pct=0.39172 |
| osc | slow code=63.0 | iref_ua=3.9566<br>f0_mhz=23.706<br>count=312<br>done_us=9.901<br>amplitude_mvpp=85.918<br>start_us=0.74838<br>duty_pct=55.164<br>freq_error_pct=2.8221 |
| osc | fast code=48.0 | iref_ua=8.4613<br>f0_mhz=28.277<br>count=343<br>done_us=9.801<br>amplitude_mvpp=329.53<br>start_us=0.34365<br>duty_pct=49.037<br>freq_error_pct=-5.2361 |
| osc | fast code=63.0 | iref_ua=8.4613<br>f0_mhz=32.345<br>count=434<br>done_us=9.8009<br>amplitude_mvpp=311.07<br>start_us=0.38438<br>duty_pct=50.452<br>freq_error_pct=4.8262 |

Failed: osc slow code=0.0: the bench exited with: ngspice reported 'Error: measure  t_last  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/slow_code_0.0/count0.log

Failed: osc fast code=0.0: the bench exited with: ngspice reported 'Error: measure  t_done  when(WHEN) : out of interval' in count0; see build/corners/run3/spec/osc/fast_code_0.0/count0.log

Failed: osc fast code=16.0: the bench exited with: ngspice reported 'Error: measure  t_done  when(WHEN) : out of interval' in count16; see build/corners/run3/spec/osc/fast_code_16.0/count16.log

## Input common mode at slow

`signoff sim signoff/corners.toml ac hd3 --corner slow --at vcm_in=0.85,0.95 --samples 0`

| Bench | Corner and conditions | Figures |
|---|---|---|
| ac | slow vcm_in=0.85 | iref_ua=3.9566<br>f0_mhz=16.041<br>f3db_mhz=18.465<br>peaking_db=0.0030185<br>gain_db=-1.6864 |
| ac | slow vcm_in=0.95 | iref_ua=3.9566<br>f0_mhz=16.083<br>f3db_mhz=18.572<br>peaking_db=0.018299<br>gain_db=-1.6524 |
| hd3 | slow vcm_in=0.85 | iref_ua=3.9566<br>least_margin=0.23116<br>follower_margin_mv=231.16<br>hd3_dbc=-67.921<br>hd2_dbc=-44.692 |
| hd3 | slow vcm_in=0.95 | iref_ua=3.9566<br>least_margin=0.31387<br>follower_margin_mv=313.87<br>hd3_dbc=-70.155<br>hd2_dbc=-46.669 |

signoff sim exited non-zero only because it judged f0_typical away from the corner that the specification sets for it.

## Tail headroom at slow, code 63, common mode 0.85 V (schematic core)

`signoff sim signoff/corners.toml headroom --corner slow --at code=63 --at vcm_in=0.85 --samples 0 --schematic`

| Bench | Corner and conditions | Figures |
|---|---|---|
| headroom | slow code=63.0 vcm_in=0.85 | iref_ua=3.9566<br>least_tail_a=0.041461<br>least_tail_b=0.040989<br>tail_margin_mv=40.989<br>hd3_dbc=-64.924<br>hd2_dbc=-52.498 |

## Bias and DAC alone over supply and temperature

`signoff sim signoff/corners.toml biasdac --corner tt,slow,fast --at vdd=1.71,1.8,1.89 --at temp=-40,27,85`

| Bench | Corner and conditions | Figures |
|---|---|---|
| biasdac | tt temp=-40.0 vdd=1.71 | iref_ua=4.6806<br>ifol_ua=3.6678<br>ibias36_ua=11.143<br>ibias0_ua=4.6799<br>ibias63_ua=21.355 |
| biasdac | tt temp=-40.0 vdd=1.8 | iref_ua=4.6828<br>ifol_ua=3.6693<br>ibias36_ua=11.154<br>ibias0_ua=4.6848<br>ibias63_ua=21.378 |
| biasdac | tt temp=-40.0 vdd=1.89 | iref_ua=4.6849<br>ifol_ua=3.6708<br>ibias36_ua=11.165<br>ibias0_ua=4.6894<br>ibias63_ua=21.398 |
| biasdac | tt temp=27.0 vdd=1.71 | iref_ua=5.9034<br>ifol_ua=4.6268<br>ibias36_ua=14.063<br>ibias0_ua=5.9063<br>ibias63_ua=26.951 |
| biasdac | tt temp=27.0 vdd=1.8 | iref_ua=5.9051<br>ifol_ua=4.628<br>ibias36_ua=14.072<br>ibias0_ua=5.9104<br>ibias63_ua=26.97 |
| biasdac | tt temp=27.0 vdd=1.89 | iref_ua=5.9068<br>ifol_ua=4.6291<br>ibias36_ua=14.082<br>ibias0_ua=5.9143<br>ibias63_ua=26.987 |
| biasdac | tt temp=85.0 vdd=1.71 | iref_ua=6.9495<br>ifol_ua=5.4474<br>ibias36_ua=16.582<br>ibias0_ua=6.9651<br>ibias63_ua=31.769 |
| biasdac | tt temp=85.0 vdd=1.8 | iref_ua=6.9512<br>ifol_ua=5.4485<br>ibias36_ua=16.592<br>ibias0_ua=6.9694<br>ibias63_ua=31.789 |
| biasdac | tt temp=85.0 vdd=1.89 | iref_ua=6.9527<br>ifol_ua=5.4495<br>ibias36_ua=16.602<br>ibias0_ua=6.9733<br>ibias63_ua=31.806 |
| biasdac | slow temp=-40.0 vdd=1.71 | iref_ua=3.9566<br>ifol_ua=3.0948<br>ibias36_ua=9.4179<br>ibias0_ua=3.9555<br>ibias63_ua=18.05 |
| biasdac | slow temp=-40.0 vdd=1.8 | iref_ua=3.9585<br>ifol_ua=3.0962<br>ibias36_ua=9.4285<br>ibias0_ua=3.96<br>ibias63_ua=18.07 |
| biasdac | slow temp=-40.0 vdd=1.89 | iref_ua=3.9604<br>ifol_ua=3.0976<br>ibias36_ua=9.4384<br>ibias0_ua=3.9642<br>ibias63_ua=18.089 |
| biasdac | slow temp=27.0 vdd=1.71 | iref_ua=5.025<br>ifol_ua=3.9318<br>ibias36_ua=11.969<br>ibias0_ua=5.0271<br>ibias63_ua=22.939 |
| biasdac | slow temp=27.0 vdd=1.8 | iref_ua=5.0265<br>ifol_ua=3.9329<br>ibias36_ua=11.978<br>ibias0_ua=5.0308<br>ibias63_ua=22.956 |
| biasdac | slow temp=27.0 vdd=1.89 | iref_ua=5.0279<br>ifol_ua=3.9339<br>ibias36_ua=11.986<br>ibias0_ua=5.0343<br>ibias63_ua=22.972 |
| biasdac | slow temp=85.0 vdd=1.71 | iref_ua=5.9381<br>ifol_ua=4.6472<br>ibias36_ua=14.161<br>ibias0_ua=5.9479<br>ibias63_ua=27.134 |
| biasdac | slow temp=85.0 vdd=1.8 | iref_ua=5.9394<br>ifol_ua=4.6482<br>ibias36_ua=14.17<br>ibias0_ua=5.9515<br>ibias63_ua=27.151 |
| biasdac | slow temp=85.0 vdd=1.89 | iref_ua=5.9407<br>ifol_ua=4.6491<br>ibias36_ua=14.178<br>ibias0_ua=5.9549<br>ibias63_ua=27.166 |
| biasdac | fast temp=-40.0 vdd=1.71 | iref_ua=5.746<br>ifol_ua=4.51<br>ibias36_ua=13.68<br>ibias0_ua=5.7454<br>ibias63_ua=26.217 |
| biasdac | fast temp=-40.0 vdd=1.8 | iref_ua=5.7484<br>ifol_ua=4.5118<br>ibias36_ua=13.693<br>ibias0_ua=5.751<br>ibias63_ua=26.243 |
| biasdac | fast temp=-40.0 vdd=1.89 | iref_ua=5.7507<br>ifol_ua=4.5134<br>ibias36_ua=13.705<br>ibias0_ua=5.7562<br>ibias63_ua=26.266 |
| biasdac | fast temp=27.0 vdd=1.71 | iref_ua=7.2042<br>ifol_ua=5.655<br>ibias36_ua=17.162<br>ibias0_ua=7.2082<br>ibias63_ua=32.89 |
| biasdac | fast temp=27.0 vdd=1.8 | iref_ua=7.2062<br>ifol_ua=5.6564<br>ibias36_ua=17.174<br>ibias0_ua=7.2131<br>ibias63_ua=32.913 |
| biasdac | fast temp=27.0 vdd=1.89 | iref_ua=7.2082<br>ifol_ua=5.6578<br>ibias36_ua=17.185<br>ibias0_ua=7.2176<br>ibias63_ua=32.933 |
| biasdac | fast temp=85.0 vdd=1.71 | iref_ua=8.4574<br>ifol_ua=6.6391<br>ibias36_ua=20.198<br>ibias0_ua=8.4852<br>ibias63_ua=38.68 |
| biasdac | fast temp=85.0 vdd=1.8 | iref_ua=8.4595<br>ifol_ua=6.6406<br>ibias36_ua=20.21<br>ibias0_ua=8.4906<br>ibias63_ua=38.706 |
| biasdac | fast temp=85.0 vdd=1.89 | iref_ua=8.4613<br>ifol_ua=6.6419<br>ibias36_ua=20.222<br>ibias0_ua=8.4956<br>ibias63_ua=38.728 |

