* alolin bench fixture

* supply, reference, enable and code pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
