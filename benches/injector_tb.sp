injector_tb: charge of the test-charge injector per volt of its test line, into a held CSA input

* the CSA input held at its virtual ground; the source's current is the injected charge
vinput in 0 0.6

* test line from the bench through 1 kOhm, falling 0.7 V from its 1.4 V rest level
vtest test_source 0 pwl(0 1.4 100n 1.4 101n 0.7)
rtest test_source test 1k

xdut test in injector

.control
set num_threads=1
tran 0.05n 300n
meas tran charge integ i(vinput) from=50n to=250n
let charge_per_volt_ff = -charge/0.7*1e15
let package_step_fc = charge_per_volt_ff*0.7
echo "charge_per_volt_ff = $&charge_per_volt_ff"
echo "package_step_fc = $&package_step_fc"
.endc
.end
