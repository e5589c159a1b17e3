* ------------------------------------------------------------------------------
* reference_divider.spice
* VREF at half supply with decoupling
* ------------------------------------------------------------------------------
.subckt reference_divider vdd vss vref

* 2 x 2.4 Mohm for 250 nA
xrtop  vdd  vref vss rhigh w=0.5u l=812u
xrbot  vref vss  vss rhigh w=0.5u l=812u

* 20 pF holds vref against the switched-capacitor kick of each phase
xcdec  vref vss  cap_cmim w=115.4u l=115.4u

.ends reference_divider
