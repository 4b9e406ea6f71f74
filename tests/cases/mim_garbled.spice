* capacitor corner with a garbled area capacitance
.param
+ camimc=  2.0O0e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
