[IBIS Ver]   5.1
[File Name]  ami_ideal.ibs
[File Rev]   1.0
[Source]     Test input of the AMI eye, written by hand: an ideal 8 mA current switch on 50 ohm loads.
[Notes]      No C_comp and one column. Each waveform ramps linearly over 15.625 ps, 16 samples of
             1/64 UI at 16 Gb/s, so the eye through an ideal line can be worked by hand.

[Component]    ami_ideal
[Manufacturer] Gialt test cases
[Package]
R_pkg    0
L_pkg    0
C_pkg    0
[Pin]  signal_name  model_name
1p     tx_p         gialt_tx
1n     tx_n         gialt_tx

[Model]      gialt_tx
Model_type   Output
C_comp       0
[Voltage Range]  0.7

[Algorithmic Model]
Executable Linux_gcc_64  gialt_tx.so  gialt_tx.ami
[End Algorithmic Model]

[Pulldown]
 -0.7      0
  0        0
  0.1      8m
  1.4      8m

[Pullup]
 -0.7      0
  1.4      0

[POWER Clamp]
 -0.7      14m
  1.4     -28m

[Ramp]
dV/dt_r    0.12/9.375p
dV/dt_f    0.12/9.375p

[Rising Waveform]
R_fixture = 50
V_fixture = 0.7
 0          0.5
 15.625p    0.7
 100p       0.7

[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
 0          0.7
 15.625p    0.5
 100p       0.5

[End]
