OTA noise deck stand-in for the noise bench tests
.param c25_bp=10.38p c13_bp=3.94p cin_bp=0.83p cd_bp=0.78p cf1_bp=3.94p
.param c25_lp=10.38p c13_lp=3.94p
+ cf2_lp=3.94p cin_next=0.83p
.param cap_per_um=20.3f
R1 a 0 1k
.end
