* DC-op aids for the benches that open the channel's loops, as in op_aid.spice for channel_split
* instantiated at the top. Here C_s's aid is 1 GOhm, an integrator pole near 27 Hz, still more than two
* decades under the servo's crossing, because with 10 GOhm the drawn core's operating point fell back
* to ngspice's transient and landed railed at ff_hot and ss_cold.
rop_aid xchannel.xcore.xservo.hold vcm 1g
rop_aid_extracted xchannel.xcore.xservo_hold vcm 1g
rop_aid_csa csaout in 10g noisy=0
