* alolin trim table

* codes per process, chosen at 27 C and 1.8 V
.param CODE_TT = 11
.param CODE_SS = 11
.param CODE_FF = 12
.param code = {trim_corner == 1 ? CODE_SS : trim_corner == 2 ? CODE_FF : CODE_TT}

* code bits as CMOS levels
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
