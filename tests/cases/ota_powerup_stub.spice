* A stand-in for the ota in the ota_powerup bench's tests, made of resistors and capacitors: a steady
* load of 1 mA at 3.3 V, a load that decays through r_decay and c_decay, and a node vbtc that charges
* to vdd through r_vbtc and c_vbtc. The values are parameters of the test's deck.
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
r_steady vdd vss 3.3k
r_decay vdd decay 3.3k
c_decay decay vss {c_decay}
r_vbtc vdd vbtc 1meg
c_vbtc vbtc vss {c_vbtc}
r_vbn vbn vss 1meg
r_ibias ibias vss 10k
.ends
