* 80 mVpp differential at 48.4375 MHz about code 0: 31 cycles in 64 samples at 100 MS/s
vinp srcp 0 sin(0.6 0.02 48.4375meg 0 0 10)
vinn srcn 0 sin(0.6 -0.02 48.4375meg 0 0 10)
