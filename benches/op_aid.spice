* DC-op aids. Neither integrator has a DC path of its own, and without one ngspice's operating
* point lands with the CSA railed. 10 GOhm from C_s to VCM moves the servo integrator's pole from 0
* to about 3 Hz, and 10 GOhm across C_int moves the CSA's to about 80 Hz, both far under the
* high-pass corner; the second makes no noise. The hold node is named once as the schematic names
* it and once as the extracted core flattens it; in either view the other resistor hangs from a
* node of its own and carries no current.
rop_aid xchannel.xsplit.xcore.xservo.hold vcm 10g
rop_aid_extracted xchannel.xsplit.xcore.xservo_hold vcm 10g
rop_aid_csa xchannel.csaout in 10g noisy=0
