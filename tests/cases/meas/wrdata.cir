* wrdata samples of a 1k / 100n low-pass
*-----------------------------------------------------------------------------
* wrdata.cir   RC low-pass written with wrdata
*-----------------------------------------------------------------------------

V1 a 0 PWL(0 0 1m 1) AC 1
R1 a b 1k
C1 b 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 50u 500u
linearize v(a) v(b)
wrdata tran.dat v(a) v(b)

ac dec 1 100 10k
wrdata ac.dat v(a) v(b)

noise v(b) V1 dec 10 10 1meg
setplot previous
wrdata noise.dat onoise_spectrum
.endc

.end
