* Start the operating point from cmc and vrep at the replica's level, since from nothing it can settle with the bias
* off. The outputs are left out, because a nodeset on them slowed the operating point on the extracted core 2.2 times
.nodeset v(xdut.cmc)={{ vrep_estimate }} v(xdut.vrep)={{ vrep_estimate }}