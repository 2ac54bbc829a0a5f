* spare register setup search

* VDDL of the spare register comes from the deck node vddl_supply
* CLK crosses VDDL/2 upward at 5 ns + k*4 ns (k = 0 to 53) with 100 ps edges and 1.5 ns high
* D crosses VDDL/2 at the CLK crossing k minus the separation, with 200 ps edges, rising for odd k
* separation is 2 ns for k = 1 and 2, then 400 ps - (k-3)*10 ps for k = 3 to 53 (down to -100 ps)
* the CLK pulse at k = 0 clears Q, and the search needs a transient of at least 221 ns
* the deck must define addr_latch and sg13g2_buf_1

* sources
vspare_d spare_d_source 0 pwl(
+ 0 0 6.900n 0 7.100n {vddl} 10.900n {vddl} 11.100n 0 16.500n 0
+ 16.700n {vddl} 20.510n {vddl} 20.710n 0 24.520n 0 24.720n {vddl} 28.530n {vddl}
+ 28.730n 0 32.540n 0 32.740n {vddl} 36.550n {vddl} 36.750n 0 40.560n 0
+ 40.760n {vddl} 44.570n {vddl} 44.770n 0 48.580n 0 48.780n {vddl} 52.590n {vddl}
+ 52.790n 0 56.600n 0 56.800n {vddl} 60.610n {vddl} 60.810n 0 64.620n 0
+ 64.820n {vddl} 68.630n {vddl} 68.830n 0 72.640n 0 72.840n {vddl} 76.650n {vddl}
+ 76.850n 0 80.660n 0 80.860n {vddl} 84.670n {vddl} 84.870n 0 88.680n 0
+ 88.880n {vddl} 92.690n {vddl} 92.890n 0 96.700n 0 96.900n {vddl} 100.710n {vddl}
+ 100.910n 0 104.720n 0 104.920n {vddl} 108.730n {vddl} 108.930n 0 112.740n 0
+ 112.940n {vddl} 116.750n {vddl} 116.950n 0 120.760n 0 120.960n {vddl} 124.770n {vddl}
+ 124.970n 0 128.780n 0 128.980n {vddl} 132.790n {vddl} 132.990n 0 136.800n 0
+ 137.000n {vddl} 140.810n {vddl} 141.010n 0 144.820n 0 145.020n {vddl} 148.830n {vddl}
+ 149.030n 0 152.840n 0 153.040n {vddl} 156.850n {vddl} 157.050n 0 160.860n 0
+ 161.060n {vddl} 164.870n {vddl} 165.070n 0 168.880n 0 169.080n {vddl} 172.890n {vddl}
+ 173.090n 0 176.900n 0 177.100n {vddl} 180.910n {vddl} 181.110n 0 184.920n 0
+ 185.120n {vddl} 188.930n {vddl} 189.130n 0 192.940n 0 193.140n {vddl} 196.950n {vddl}
+ 197.150n 0 200.960n 0 201.160n {vddl} 204.970n {vddl} 205.170n 0 208.980n 0
+ 209.180n {vddl} 212.990n {vddl} 213.190n 0 217.000n 0 217.200n {vddl} )
rspare_d spare_d_source spare_d 1k
vspare_clk spare_clk_source 0 pulse(0 {vddl} 4.950n 100p 100p 1.400n 4n)
rspare_clk spare_clk_source spare_clk 1k

* register and ADDRn load
xspare spare_d spare_clk spare_q vddl_supply 0 addr_latch
xspare_load spare_q_buffered spare_q vddl_supply 0 sg13g2_buf_1
cspare_q spare_q 0 10f
