* Gray-coded code sweep, one code per hold interval

* Hold code n xor n/2 in interval n, so that one branch switches at a time. Bits 0 to 6
* then step together to reach full scale after 256 holds.
Vcode0 code0 full0 pulse(0 {dvdd} {1*hold} 1n 1n {2*hold-1n} {4*hold} 64)
Vcode1 code1 full1 pulse(0 {dvdd} {2*hold} 1n 1n {4*hold-1n} {8*hold} 32)
Vcode2 code2 full2 pulse(0 {dvdd} {4*hold} 1n 1n {8*hold-1n} {16*hold} 16)
Vcode3 code3 full3 pulse(0 {dvdd} {8*hold} 1n 1n {16*hold-1n} {32*hold} 8)
Vcode4 code4 full4 pulse(0 {dvdd} {16*hold} 1n 1n {32*hold-1n} {64*hold} 4)
Vcode5 code5 full5 pulse(0 {dvdd} {32*hold} 1n 1n {64*hold-1n} {128*hold} 2)
Vcode6 code6 full6 pulse(0 {dvdd} {64*hold} 1n 1n {128*hold-1n} {256*hold} 1)
Vcode7 code7 0 pwl(0 0 {128*hold} 0 {128*hold+1n} {dvdd})

* Each bit's last pulse has ended before 256 holds, where this step sets the bit again.
Vfull0 full0 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull1 full1 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull2 full2 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull3 full3 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull4 full4 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull5 full5 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
Vfull6 full6 0 pwl(0 0 {256*hold} 0 {256*hold+1n} {dvdd})
