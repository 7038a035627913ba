* nominal output-stage quiescent current, both halves, at the bias code of the fixture
* Each code bit is 1 for its pin tied to vdd and 0 for vss. Code 10 is the specified one, and a run
* sets another with --at, for example --at code_ib1=0 --at code_ib0=1 for code 01.
.param code_ib1=1 code_ib0=0
* output-power step, 3 for all 20 cells a half on, 2, 1 and 0 for 14, 10 and 8
.param code_pc=3
.param cells_on={8+2*(code_pc>=1)+4*(code_pc>=2)+6*(code_pc>=3)}
* 3 mA a step, scaled by the cells on: 0.5, 0.75, 1 and 1.25 times 12 mA for codes 00 to 11
.param iout_nominal={3m*(2*code_ib1+code_ib0+2)*cells_on/20}
