* Noise frozen on V5 when the select switch opens after charge sharing, 85 C

.temp 85

* C_d of 1 pF shared onto C_5 of 0.1 pF or 0.3 pF through the switch resistance.
* The noiseless 1e15 ohm resistors only give each pixel node a DC path.
vin in 0 dc 0 ac 1
rdc_a in pixel_a 1e15 noisy=0
cd_a pixel_a 0 1p
rswitch_a pixel_a hold_a 10k
c5_a hold_a 0 0.1p
rdc_b in pixel_b 1e15 noisy=0
cd_b pixel_b 0 1p
rswitch_b pixel_b hold_b 100k
c5_b hold_b 0 0.1p
rdc_c in pixel_c 1e15 noisy=0
cd_c pixel_c 0 1p
rswitch_c pixel_c hold_c 10k
c5_c hold_c 0 0.3p

.control
set num_threads=1

* total noise on V5 up to well past the switch pole
noise v(hold_a) vin dec 20 1 1e12
let sigma_mv = onoise_total * 1e3
echo C_5 0.1 pF through 10 kohm
print sigma_mv
noise v(hold_b) vin dec 20 1 1e12
let sigma_mv = onoise_total * 1e3
echo C_5 0.1 pF through 100 kohm
print sigma_mv
noise v(hold_c) vin dec 20 1 1e12
let sigma_mv = onoise_total * 1e3
echo C_5 0.3 pF through 10 kohm
print sigma_mv

* the same figure from kT C_d / (C_5 (C_d + C_5))
let kt = 1.380649e-23 * (85 + 273.15)
let hand_01_mv = sqrt(kt * 1e-12 / (0.1e-12 * 1.1e-12)) * 1e3
let hand_03_mv = sqrt(kt * 1e-12 / (0.3e-12 * 1.3e-12)) * 1e3
print hand_01_mv hand_03_mv
.endc

.end
