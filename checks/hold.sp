lif_neuron with MEM held and released at @corner@
.include @header@
.include @netlist@
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREF vref 0 0.3
IBIAS vdda ibias 10n
IIN iin 0 0
XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron
CSPIKE spike 0 100f

* VTH sits at 0.6 V so that MEM held under the threshold does not fire the chain and pull on the hold
VTH vth 0 0.6

* MEM held at the crossing, driven to the reset level in 1 ns as the reset switch does, and released at 2.25 ns
VHOLD hold swing 1.2
ESWING swing 0 unit 0 0
VUNIT unit 0 pwl(0 0 1n 0 2n 1)
SHOLD hold xdut.mem release 0 hold_switch
VRELEASE release 0 pwl(0 1 2.2n 1 2.3n 0)
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
ISTEP 0 xdut.mem 0

* RSTN forced low at once, for the largest kick that its edge can give MEM, closed by KICK
VRESET reset_level 0 pwl(0 {vdd} 2.5n {vdd} 2.51n 0)
SRESET reset_level xdut.xthr_rstn kick 0 hold_switch
VKICK kick 0 0

.control
set num_threads=1
set currents = ( @currents@ )
set crossings = ( @crossings@ )
set resets = ( @resets@ )
set lowest = ( @lowest@ )
set stops = ( @stops@ )

* leak at the nominal threshold with zero input, as the idle bench holds it
op
let amps = i(vhold)
echo "leak amps = $&amps"

foreach k @indices@
  alter iin dc = $currents[$k]
  alter vhold dc = $crossings[$k]
  echo "point current = $currents[$k] crossing = $crossings[$k] reset = $resets[$k] release = 2.25e-9"

  * kick from MEM held at the crossing until 2.25 ns
  alter istep dc = 0
  alter eswing gain = 0
  alter vkick dc = 1
  tran 1p 2.8n
  meas tran before find v(xdut.mem) at=2.49n
  meas tran lowest_level min v(xdut.mem) from=2.5n to=2.8n
  let drop = before - lowest_level
  echo "kick volts = $crossings[$k] drop = $&drop"
  alter vkick dc = 0

  * two released ramps with a known current stepped into MEM, timed at each grid voltage
  let scalar = $resets[$k] - $crossings[$k]
  alter eswing gain = $&scalar
  let scalar = @fraction@ * $currents[$k]
  set step_amps = "$&scalar"
  let scalar = $stops[$k] / @samples@
  set tstep = "$&scalar"
  foreach sign 1 -1
    let scalar = $sign * $step_amps
    set step = "$&scalar"
    alter istep dc = $step
    tran $tstep $stops[$k]
    foreach volts @grid@
      if $volts < $resets[$k]
        if $volts >= $lowest[$k]
          meas tran fall_time when v(xdut.mem)=$volts fall=1
          echo "fall volts = $volts step = $step time = $&fall_time"
        end
      end
    end
  end
end
.endc
.end
