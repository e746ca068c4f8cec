* Toy loop broken between a driver with output impedance Zs and a load Zl
* Zs is rs parallel to cs and Zl is rl parallel to cl. The driver senses the
* load end of the break, so the loop gain is gain Zl / (Zs + Zl).
.param gain=100 rs=20e3 cs=1e-9 rl=50e3 cl=200e-12

* voltage injection
edriver_v drive_v 0 fb_v 0 {-gain}
rs_v drive_v out_v {rs}
cs_v drive_v out_v {cs}
vinject_v fb_v out_v dc 0 ac 1
rl_v fb_v 0 {rl}
cl_v fb_v 0 {cl}

* current injection
edriver_i drive_i 0 fb_i 0 {-gain}
rs_i drive_i out_i {rs}
cs_i drive_i out_i {cs}
vinject_i fb_i out_i dc 0 ac 0
iinject_i 0 fb_i dc 0 ac 1
rl_i fb_i 0 {rl}
cl_i fb_i 0 {cl}

.control
set num_threads=1
ac dec 1 100 1e7
let driver_v = v(out_v)
let load_v = v(fb_v)
let driver_i = -i(vinject_i)
let load_i = driver_i + 1
source benches/measures/double_injection.ngs

let k = 0
while k < length(loop)
  let point = loop[k]
  let hz = frequency[k]
  let re = real(point)
  let im = imag(point)
  echo "frequency_hz = $&hz"
  echo "loop_real = $&re"
  echo "loop_imag = $&im"
  let k = k + 1
end
.endc
.end
