* Start the operating point from the outputs at vcm, since from nothing it can settle with the bias off
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }} v(xdut.cmc)={{ vrep_estimate }} v(xdut.vrep)={{ vrep_estimate }}