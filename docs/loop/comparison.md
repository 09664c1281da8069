# The thesis' one-node against ten-node comparison (ccploop compare)

Chosen values: Icp 5 uA, Kv 100 MHz/V (single node; Kv/N a node), M 1, fref 50 MHz, swing 1 V (normalised), f0 5 MHz; PFD reset 200 ps, dead zone 40 ps. Bandwidth and phase margin from the linear model over the pump current's pk-pk range; lock time (phase error within 1 % of Tref to the end), overshoot of the effective control and final phase error from the time-domain simulator, from an all-zero code.

| case | R a node | C1 a node | C2 a node | Kv a node | fz | bandwidth (-3 dB) | phase margin | lock time | overshoot | final phase error |
|---|---|---|---|---|---|---|---|---|---|---|
| N=1 | 10 kOhm | 42 pF | 400 fF | 100 MHz/V | 379 kHz | 1156 kHz | 65.0 deg | 6.71 us | 2.8 % | 0.000 % Tref |
| N=10, R x10, 0 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 1156 kHz | 65.0 deg | 6.71 us | 2.8 % | 0.000 % Tref |
| N=10, R x10, 20 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 1069 .. 1243 kHz | 63.2 .. 66.6 deg | 6.87 us | 3.6 % | 0.000 % Tref |
| N=10, R x10, 50 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 938 .. 1372 kHz | 59.8 .. 68.6 deg | 7.09 us | 4.2 % | -0.006 % Tref |
| N=10, R unscaled, 0 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 852 kHz | 8.2 deg | not locked in 10 us | 2.5 % | 1.6 % Tref, still ringing |
| N=10, R unscaled, 20 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 808 .. 894 kHz | 7.8 .. 8.6 deg | not locked in 10 us | 5.0 % | -1.1 % Tref, still ringing |
| N=10, R unscaled, 50 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 738 .. 954 kHz | 7.1 .. 9.1 deg | not locked in 10 us | 6.0 % | 34.7 % Tref, still ringing |
