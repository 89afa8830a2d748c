* dacbias: the one reference diode whose gate line biases every unit source of the four DACs.
.subckt dacbias bias vss
XMr  bias bias vss vss sg13_lv_nmos w=1u l=16u m=40    ; 40 DAC units: iref 40 uA -> 1 uA a unit (gm/ID 5.5, VGS 0.50 tt)
XCb  bias vss cap_cmim w=20u l=20u                    ; 0.6 pF against switch feed-through (the ~290 unit gates on the line add ~25 pF)
.ends dacbias
