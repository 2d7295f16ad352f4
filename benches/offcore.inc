* Off-core DC block, L-match and load

.subckt offcore rfout load vss params: fc=250e6

* DC block
* 100 pF charges through the 50 ohm side in about 6 ns, well inside the wake-up time.
cblock rfout match 100p

* L-match, 50 ohm up to about 200 ohm at the carrier fc
* The values were tuned at 250 MHz and scale as 1/fc, as a board match for each carrier
* would. The series resistor is the inductor's loss at a Q of 10.
cshunt match vss {4.91p*250e6/fc}
lmatch match coil {58.1n*250e6/fc}
rcoil coil load 9.13

* Load
rload load vss 50

.ends offcore
