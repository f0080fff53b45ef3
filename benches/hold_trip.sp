* ---------------------------------------------------------------------------
* hold_trip.sp    hold block trip level on a slow rail ramp
* ---------------------------------------------------------------------------
.include circuits/nicrail_hold.sp

* rail and sense line together, held at 3.0 V, then 3.0 to 5.0 V in 50 us
Vramp   RAMP  0    pwl(0 3.0 10u 3.0 60u 5.0)
Rramp   RAMP  VDD  1
Xdut    VDD   0    VDD  0    GATE   nicrail_hold

* clamp gate as 164 um of kit MIM (40 pF)
XCLOAD  GATE  0    cap_cmim w=164u l=164u

.control
set num_threads=1
save v(vdd) v(gate)
tran 20n 60u

* A gate that never reaches 0.3 V leaves the figure at zero, which fails the row.
let trip = 0
meas tran trip find v(vdd) when v(gate)=0.3 rise=1 td=10u
let rail_trip_v = trip
echo "rail_trip_v = $&rail_trip_v"
.endc
.end
