mapquad chain with the rsil and rppd sheet resistances 3 sigma apart about typical
* the kit's corner files move rsil and rppd together; their statistical spreads are independent,
* 4.67 % and 3.3 % a sigma about 7.0 and 260 ohm a square (the kit's resistor statistics model);
* rsplit = 1 sets rsil 3 sigma high and rppd 3 sigma low, rsplit = -1 the other way; typical only
.param rsplit=1
.param rsh_rsil={7.0*(1+3*0.0467*rsplit)} rsh_rppd={260*(1-3*0.033*rsplit)}
.include chain.sp
