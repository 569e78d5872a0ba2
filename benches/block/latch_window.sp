copsteer driver latch window bench
* ------------------------------------------------------------------------------
* latch_window.sp  setup and hold of the driver latch
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sweep parameters, the corner comes from signoff
* ------------------------------------------------------------------------------

.param period = 4n
.param iunit  = 15.686u
.param vcasc  = 0.76
.param edge   = 3n
.param rising = 1

* ------------------------------------------------------------------------------
* Cell under test and clock load
* ------------------------------------------------------------------------------

.subckt tail T VBN VBC VSS weight=16
XMS S   VBN VSS VSS sg13_lv_nmos w={weight*4.8u} l=2u   ng={weight*8}
XMC T   VBC S   VSS sg13_lv_nmos w={weight*8u}   l=0.5u ng={weight*8}
.ends

VDD    VDD   0     {vdd}
VSS    VSS   0     0

IREF   VDD   VBN   {16*iunit}
XMRS   RS    VBN   VSS VSS sg13_lv_nmos w=76.8u l=2u   ng=128
XMRC   VBN   VBC   RS  VSS sg13_lv_nmos w=128u  l=0.5u ng=128
VBC    VBC   VSS   {vcasc}

XDRV   DBUF  CLKD  GP GN VDD VSS copsteer_driver
XSW    T     GP    GN OUTP OUTN VSS copsteer_switch units=16
XTAIL  T     VBN   VBC VSS tail weight=16
XTERM  OUTP  OUTN  VDD VDD VSS copsteer_term
XCLP   OUTP  VSS   cap_cmim w=25.8u l=25.8u
XCLN   OUTN  VSS   cap_cmim w=25.8u l=25.8u

* the other 18 latches load CLKD with their own clock inputs
XL1    VSS CLKD G1P  G1N VDD VSS copsteer_driver
XL2    VSS CLKD G2P  G2N VDD VSS copsteer_driver
XL3    VSS CLKD G3P  G3N VDD VSS copsteer_driver
XL4    VSS CLKD G4P  G4N VDD VSS copsteer_driver
XL5    VSS CLKD G5P  G5N VDD VSS copsteer_driver
XL6    VSS CLKD G6P  G6N VDD VSS copsteer_driver
XL7    VSS CLKD G7P  G7N VDD VSS copsteer_driver
XL8    VSS CLKD G8P  G8N VDD VSS copsteer_driver
XL9    VSS CLKD G9P  G9N VDD VSS copsteer_driver
XL10   VSS CLKD G10P G10N VDD VSS copsteer_driver
XL11   VSS CLKD G11P G11N VDD VSS copsteer_driver
XL12   VSS CLKD G12P G12N VDD VSS copsteer_driver
XL13   VSS CLKD G13P G13N VDD VSS copsteer_driver
XL14   VSS CLKD G14P G14N VDD VSS copsteer_driver
XL15   VSS CLKD G15P G15N VDD VSS copsteer_driver
XL16   VSS CLKD G16P G16N VDD VSS copsteer_driver
XL17   VSS CLKD G17P G17N VDD VSS copsteer_driver
XL18   VSS CLKD G18P G18N VDD VSS copsteer_driver

* ------------------------------------------------------------------------------
* Clock and data
* ------------------------------------------------------------------------------

* the core's clock buffer, rising at 1 ns and falling at 3 ns at the source
VCLK   CLKSRC 0 PULSE(0 {vdd} 1n 50p 50p {period/2-50p} {period})
RCLK   CLKSRC CKIN 50
XCK1   CKB  CKIN VDD VSS sg13g2_buf_4
XCK2   CLKD CKB  VDD VSS sg13g2_buf_16
XCCLK  CLKD VSS cparasitic C=60f

* D leaves its old level at edge, through the buffer that the core puts
* between each logic output and its latch
VDSRC  DSRC 0 PWL(0 {(1-rising)*vdd} {edge} {(1-rising)*vdd} {edge+50p} {rising*vdd})
RD     DSRC DIN 50
XDB    DBUF DIN VDD VSS sg13g2_buf_1

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vdd) v(clkd) v(dbuf) v(gp) v(gn)

* ------------------------------------------------------------------------------
* Setup against the falling edge
* ------------------------------------------------------------------------------

* The new word is held from early to late. The setup is the least lead of D
* over the falling CLKD that keeps the GP and GN crossing within 10 ps of
* where an early word puts it.
set setup_worst = -1
foreach polarity 1 0
  alterparam rising = $polarity
  set reference = -1e9
  set setup_found = 1e6
  set setup_open = 1
  foreach source_edge 2.0n 2.6n 2.8n 2.85n 2.88n 2.91n 2.94n 2.97n 3.0n 3.03n 3.06n 3.09n 3.12n 3.2n
    if $setup_open = 1
      alterparam edge = $source_edge
      reset
      tran 2p 4.6n 0 20p
      meas tran vddv find v(vdd) at=0.5n
      let half = vddv/2
      meas tran tfall when v(clkd)=$&half fall=1
      meas tran tdata when v(dbuf)=$&half cross=1
      meas tran tcross when v(gp)=v(gn) cross=1 from=1.5n
      let lead_ps  = (tfall - tdata)*1e12
      let delay_ps = (tcross - tfall)*1e12
      echo "setup rising=$polarity lead_ps=$&lead_ps delay_ps=$&delay_ps"
      if $reference < -1e8
        set reference = "$&delay_ps"
      end
      let late_ps = delay_ps - $reference
      if late_ps < 10
        set setup_found = "$&lead_ps"
      else
        set setup_open = 0
      end
    end
  end
  let found = $setup_found
  let worst = $setup_worst
  if found > worst
    set setup_worst = "$&found"
  end
end

* ------------------------------------------------------------------------------
* Hold against the rising edge
* ------------------------------------------------------------------------------

* The word changes from late to early around the rising edge. The hold is
* the least delay of D after the rising CLKD that leaves GP - GN within 10%
* of VDD of its held value until the next falling edge.
set hold_worst = -1000
foreach polarity 1 0
  alterparam rising = $polarity
  set hold_found = 1000
  set hold_open = 1
  foreach source_edge 1.4n 1.2n 1.1n 1.07n 1.04n 1.01n 0.98n 0.95n 0.92n 0.89n 0.86n 0.83n 0.8n 0.77n 0.74n 0.7n 0.6n
    if $hold_open = 1
      alterparam edge = $source_edge
      reset
      tran 2p 2.9n 0 20p
      meas tran vddv find v(vdd) at=0.5n
      let half = vddv/2
      meas tran trise when v(clkd)=$&half rise=1
      meas tran tdata when v(dbuf)=$&half cross=1
      let split = v(gp) - v(gn)
      meas tran split_high max split from=$&trise to=2.9n
      meas tran split_low  min split from=$&trise to=2.9n
      let after_ps = (tdata - trise)*1e12
      let moved = split_high - split_low
      echo "hold rising=$polarity after_ps=$&after_ps moved_v=$&moved"
      if moved < 0.1*vddv
        set hold_found = "$&after_ps"
      else
        set hold_open = 0
      end
    end
  end
  let found = $hold_found
  let worst = $hold_worst
  if found > worst
    set hold_worst = "$&found"
  end
end

echo
echo "latch_setup_ps = $setup_worst"
echo "latch_hold_ps  = $hold_worst"
.endc
.end
