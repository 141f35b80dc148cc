[IBIS Ver]   7.0
[File Name]  ami_driver.ibs
[File Rev]   1.0
[Source]     Test input of the AMI model reader: a current-mode driver of 8 mA on 50 ohm loads, written by hand.
[Notes]      Typical, min and max columns differ so that a column mix-up shows. C_comp holds
             the smallest and largest value in min and max, [C Comp Corner] each corner's own.
             The power clamp holds the load (50, 57.5 and 42.5 ohm), the pulldown a tail of 8, 7
             and 9 mA. Each waveform ramps linearly from 10 ps to 30 ps between its settled levels.

[Component]    ami_driver
[Manufacturer] Gialt test cases
[Package]
R_pkg    0    0    0
L_pkg    0    0    0
C_pkg    0    0    0
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1p     tx_p         gialt_tx
1n     tx_n         gialt_tx
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1p          1n       0.1V   0           NA          NA

[Model]      gialt_tx
Model_type   Output
C_comp       300f   270f   330f
[C Comp Corner]
C_comp       300f   330f   270f
[Voltage Range]  0.7  0.665  0.735

[Algorithmic Model]
Executable Linux_gcc_64  gialt_tx.so  gialt_tx.ami
[End Algorithmic Model]

[Pulldown]
| voltage  typ    min    max
 -0.7      0      0      0
  0        0      0      0
  0.1      8m     7m     9m
  1.4      8m     7m     9m

[Pullup]
| voltage  typ    min    max
 -0.7      0      0      0
  1.4      0      0      0

[POWER Clamp]
| voltage  typ       min         max
 -0.7      14m       12.1739m    16.4706m
  0        0         0           0
  1.4     -28m      -24.3478m   -32.9412m

[Ramp]
dV/dt_r    0.12/12p    0.11/12p    0.13/12p
dV/dt_f    0.12/12p    0.11/12p    0.13/12p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.665
V_fixture_max = 0.735
| time   typ     min        max
 0       0.5     0.4778     0.5282
 10p     0.5     0.4778     0.5282
 30p     0.7     0.665      0.735
 100p    0.7     0.665      0.735

[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.665
V_fixture_max = 0.735
| time   typ     min        max
 0       0.7     0.665      0.735
 10p     0.7     0.665      0.735
 30p     0.5     0.4778     0.5282
 100p    0.5     0.4778     0.5282

[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time   typ     min        max
 0       0.15    0.1221     0.1905
 10p     0.15    0.1221     0.1905
 30p     0.35    0.3093     0.3973
 100p    0.35    0.3093     0.3973

[Falling Waveform]
R_fixture = 50
V_fixture = 0
| time   typ     min        max
 0       0.35    0.3093     0.3973
 10p     0.35    0.3093     0.3973
 30p     0.15    0.1221     0.1905
 100p    0.15    0.1221     0.1905

[End]
