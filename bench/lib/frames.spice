* key frames from the tester to the test-entry controller, for the benches that drive the port
* through its synthesised controller

* whole port with its four sourced inputs, en, pre, sel0..3, range and vsense driven by the caller; pin currents
* are read as i(v.xbench.vpin0) and so on
.subckt probe_port vdd vddl vsrc pad ref0 ref1 ref2 ref3 en pre sel0 sel1 sel2 sel3 range vsense vsen
xsource0 src0 ref0 vsrc input_source
xsource1 src1 ref1 vsrc input_source
xsource2 src2 ref2 vsrc input_source
xsource3 src3 ref3 vsrc input_source
vpin0 src0 iin0 0
vpin1 src1 iin1 0
vpin2 src2 iin2 0
vpin3 src3 iin3 0
xdut vdd vddl 0 iin0 iin1 iin2 iin3 en pre sel0 sel1 sel2 sel3 range vsense vsen pad jura_probe
.ends probe_port

* bit n of an integer word
.func word_bit(word, n) {floor(word / pow(2, n)) - 2 * floor(word / pow(2, n + 1))}

* One frame from start: cs_n low, then the 16-bit key and the command byte on sdi MSB first,
* changing on the falling sclk edge. The clock goes on for clocks more edges with sdi high, so a bit
* count that failed to stop at 24 would commit a wrong key, and cs_n rises after hold (the pre window).
* Frames are stacked in series (top of one to bottom of the next), and cs_n needs vhigh added below.
.subckt serial_frame sclk_top sclk_bottom cs_top cs_bottom sdi_top sdi_bottom
+ params: start=0 key=0 command=0 clocks=8 hold=8u vhigh=1.8 period=100n edge=2n
.param word = {key * 256 + command}
.param bit_time = {period - edge}
.param length = {24 * period + hold}
vselect cs_top cs_bottom pulse(0 {-vhigh} {start - period / 2} {edge} {edge} {length + period / 2 - edge} {2 * length} 1)
vclock sclk_top sclk_bottom pulse(0 {vhigh} {start + period / 2} {edge} {edge} {period / 2 - edge} {period} {24 + clocks})
vbit23 sdi_top s22 pulse(0 {vhigh * word_bit(word, 23)} {start} {edge} {edge} {bit_time} {length} 1)
vbit22 s22 s21 pulse(0 {vhigh * word_bit(word, 22)} {start + 1 * period} {edge} {edge} {bit_time} {length} 1)
vbit21 s21 s20 pulse(0 {vhigh * word_bit(word, 21)} {start + 2 * period} {edge} {edge} {bit_time} {length} 1)
vbit20 s20 s19 pulse(0 {vhigh * word_bit(word, 20)} {start + 3 * period} {edge} {edge} {bit_time} {length} 1)
vbit19 s19 s18 pulse(0 {vhigh * word_bit(word, 19)} {start + 4 * period} {edge} {edge} {bit_time} {length} 1)
vbit18 s18 s17 pulse(0 {vhigh * word_bit(word, 18)} {start + 5 * period} {edge} {edge} {bit_time} {length} 1)
vbit17 s17 s16 pulse(0 {vhigh * word_bit(word, 17)} {start + 6 * period} {edge} {edge} {bit_time} {length} 1)
vbit16 s16 s15 pulse(0 {vhigh * word_bit(word, 16)} {start + 7 * period} {edge} {edge} {bit_time} {length} 1)
vbit15 s15 s14 pulse(0 {vhigh * word_bit(word, 15)} {start + 8 * period} {edge} {edge} {bit_time} {length} 1)
vbit14 s14 s13 pulse(0 {vhigh * word_bit(word, 14)} {start + 9 * period} {edge} {edge} {bit_time} {length} 1)
vbit13 s13 s12 pulse(0 {vhigh * word_bit(word, 13)} {start + 10 * period} {edge} {edge} {bit_time} {length} 1)
vbit12 s12 s11 pulse(0 {vhigh * word_bit(word, 12)} {start + 11 * period} {edge} {edge} {bit_time} {length} 1)
vbit11 s11 s10 pulse(0 {vhigh * word_bit(word, 11)} {start + 12 * period} {edge} {edge} {bit_time} {length} 1)
vbit10 s10 s9 pulse(0 {vhigh * word_bit(word, 10)} {start + 13 * period} {edge} {edge} {bit_time} {length} 1)
vbit9 s9 s8 pulse(0 {vhigh * word_bit(word, 9)} {start + 14 * period} {edge} {edge} {bit_time} {length} 1)
vbit8 s8 s7 pulse(0 {vhigh * word_bit(word, 8)} {start + 15 * period} {edge} {edge} {bit_time} {length} 1)
vbit7 s7 s6 pulse(0 {vhigh * word_bit(word, 7)} {start + 16 * period} {edge} {edge} {bit_time} {length} 1)
vbit6 s6 s5 pulse(0 {vhigh * word_bit(word, 6)} {start + 17 * period} {edge} {edge} {bit_time} {length} 1)
vbit5 s5 s4 pulse(0 {vhigh * word_bit(word, 5)} {start + 18 * period} {edge} {edge} {bit_time} {length} 1)
vbit4 s4 s3 pulse(0 {vhigh * word_bit(word, 4)} {start + 19 * period} {edge} {edge} {bit_time} {length} 1)
vbit3 s3 s2 pulse(0 {vhigh * word_bit(word, 3)} {start + 20 * period} {edge} {edge} {bit_time} {length} 1)
vbit2 s2 s1 pulse(0 {vhigh * word_bit(word, 2)} {start + 21 * period} {edge} {edge} {bit_time} {length} 1)
vbit1 s1 s0 pulse(0 {vhigh * word_bit(word, 1)} {start + 22 * period} {edge} {edge} {bit_time} {length} 1)
vbit0 s0 tail pulse(0 {vhigh * word_bit(word, 0)} {start + 23 * period} {edge} {edge} {bit_time} {length} 1)
vtail tail sdi_bottom pulse(0 {vhigh} {start + 24 * period} {edge} {edge} {hold - edge} {length} 1)

.ends serial_frame
