* DC-op aids for the benches that open the channel's loops, as in op_aid.spice for channel_split
* instantiated at the top.
rop_aid xchannel.xcore.xservo.hold vcm 10g
rop_aid_extracted xchannel.xcore.xservo_hold vcm 10g
rop_aid_csa csaout in 10g noisy=0
