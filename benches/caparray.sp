beazc caparray: C1 over C2 of the stage-1 array
* ---------------------------------------------------------------------------
* caparray.sp   C1/C2 ratio from the charge each side draws
* ---------------------------------------------------------------------------

* C1 driven with vout and vx at ground, then C2 driven with the C1 plates
* at ground. The current into the held vx node is j w C in each case.
vc1a   b1all 0 dc 0 ac 1
vouta  outa  0 0
vxa    vxa   0 0
xa     vxa b1all b1all b1all b1all b1all outa 0 caparray

vc1b   b1gnd 0 0
voutb  outb  0 dc 0 ac 1
vxb    vxb   0 0
xb     vxb b1gnd b1gnd b1gnd b1gnd b1gnd outb 0 caparray

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_ff = mag(i(vxa)) / (2 * 3.14159265 * 1e6) * 1e15
let c2_ff = mag(i(vxb)) / (2 * 3.14159265 * 1e6) * 1e15
let ratio = c1_ff / c2_ff
print c1_ff c2_ff ratio
.endc
.end
