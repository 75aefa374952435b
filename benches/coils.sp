* Cutsail coils: self-resonance and Q at 2.45 GHz of each coil's whole model

.include src/cutsail.sp

* each coil alone, its b end grounded, fed 1 A
iinput 0 input dc 0 ac 1
xinput input 0 0 coil l={l_input}
ifeed 0 feed dc 0 ac 1
xfeed feed 0 feed_tap 0 coilct l={l_feed}

.control
ac lin 1 2.45e9 2.45e9
let input_q = imag(v(input)) / real(v(input))
let feed_q = imag(v(feed)) / real(v(feed))
echo "q = $&input_q"
echo "q = $&feed_q"
echo "input_q = $&input_q"
echo "feed_q = $&feed_q"

* Self-resonance where the reactance crosses zero. Both meas lines must
* find it: a failed meas would leave no figure.
ac lin 3901 0.5e9 39.5e9
let input_x = imag(v(input))
let feed_x = imag(v(feed))
meas ac input_srf when input_x=0 cross=1
meas ac feed_srf when feed_x=0 cross=1
let input_ghz = input_srf / 1e9
let feed_ghz = feed_srf / 1e9
echo "srf_ghz = $&input_ghz"
echo "srf_ghz = $&feed_ghz"
echo "input_srf_ghz = $&input_ghz"
echo "feed_srf_ghz = $&feed_ghz"
.endc

.end
