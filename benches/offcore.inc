* Off-core DC block, L-match and load

.subckt offcore rfout load vss params: fc=250e6

* DC block
* 100 pF charges through the 50 ohm side in about 6 ns, well inside the wake-up time.
cblock rfout match 100p

* L-match, 50 ohm up to about 120 ohm at the carrier fc
* The driver's output resistance is about 70 ohm at 250 MHz, so a 120 ohm load takes
* about 1 dB more power from it than 200 ohm did (driver_gain: -3.2 against -4.26 dBm at
* tt, -4.58 against -5.89 dBm at ff devices with res and cap high), for about 1.3 dB
* less filtering of 3LO at rfout. The values were tuned at 250 MHz, DC block included,
* and scale as 1/fc, as a board match for each carrier would. The series resistor is
* the inductor's loss at a Q of 10.
cshunt match vss {5.39p*250e6/fc}
lmatch match coil {38.21n*250e6/fc}
rcoil coil load 6.0

* Load
rload load vss 50

.ends offcore
