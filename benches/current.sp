nestrak current: idle supply current in operation at the nominal codes
.include $ROOT/benches/operation_env.sp

ihits det 0 0

.tran 1n 400n
.control
set num_threads=1
save i(vsupply)
run
meas tran supply avg i(vsupply) from=200n to=400n
let idd_ma = -supply * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
