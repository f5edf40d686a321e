* ============================================================================
* tank.sp   Off-chip tank half and bench drivers
* ============================================================================

* ----------------------------------------------------------------------------
* One tank node: 50 nH half with Q 30 at 403 MHz, pad and two mixer gates
* ----------------------------------------------------------------------------
.subckt akavco_tank node tap vmix
xind  tap  node akavco_inductor
xload node vmix akavco_node_load
.ends akavco_tank

.subckt akavco_inductor tap node
lhalf tap   inner 50n
rhalf inner node  4.22
.ends akavco_inductor

* The mixer switches' source and drain sit at vmix (vdd less 0.4 V) through
* 1 kohm, so each gate sees the channel charge of a conducting switch.
.subckt akavco_node_load node vmix
xpad  node  0     cparasitic c=0.25p
xmixa da node sa 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=12p ad=12p ps=50u pd=50u
xmixb db node sb 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=12p ad=12p ps=50u pd=50u
rda   da vmix 1k
rsa   sa vmix 1k
rdb   db vmix 1k
rsb   sb vmix 1k
.ends akavco_node_load

* ----------------------------------------------------------------------------
* Control and tuning drivers
* ----------------------------------------------------------------------------
* vtune reaches the pin through 1 kohm with 100 pF there, and every control
* pin through a standard cell on the driver supply.
.subckt akavco_drivers vtune_source en_source test_en_source
+ band0_source band1_source band2_source
+ vtune en test_en band0 band1 band2 vdrv
rvt   vtune_source vtune 1k
cvt   vtune 0 100p
xben  en      en_source      vdrv 0 sg13g2_buf_2
xbte  test_en test_en_source vdrv 0 sg13g2_buf_2
xbb0  band0   band0_source   vdrv 0 sg13g2_buf_1
xbb1  band1   band1_source   vdrv 0 sg13g2_buf_1
xbb2  band2   band2_source   vdrv 0 sg13g2_buf_1
.ends akavco_drivers
