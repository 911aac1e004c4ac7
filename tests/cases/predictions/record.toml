# The figures of build/sizing/stepsine.toml (make sizing of 2026-12-23) that the bench check reads

[conditions]
amplitude_ua = 20.0
corners      = ["tt", "ss", "ff"]
vdd_v        = [1.2, 1.08, 1.32]

[predictions.tt]
glitch_fc                = 8.05204
tran_switch_drop_mv      = [11.0941, 11.0656, 11.0274, 10.9906, 10.7398, 10.5504, 10.6449, 10.6449, 10.6449, 10.6451, 10.5507, 10.7403, 10.991, 11.0273, 11.0659, 11.0945]
source_fall_mv           = [215.58, 239.702, 251.697, 256.052, 258.31, 259.04, 259.384, 259.386, 259.387, 259.386, 259.043, 258.309, 256.556, 252.169, 239.677, 215.466]
supply_to_output_uav     = 1.0262
supply_to_output_off_uav = 0.354538
feed_term_uav            = 0.60602
supply_current_ua        = 49.4928
supply_vsg_reference_v   = 0.426585
supply_vgs_sink_v        = 0.295595

[predictions.ss]
glitch_fc                = 9.04534
tran_switch_drop_mv      = [15.7522, 15.6924, 15.666, 15.7573, 15.6231, 15.5115, 15.7463, 15.7464, 15.7464, 15.7467, 15.5118, 15.6236, 15.7581, 15.6667, 15.6928, 15.7533]
source_fall_mv           = [245.595, 272.296, 286.922, 292.455, 295.224, 296.297, 296.725, 296.745, 296.751, 296.753, 296.401, 295.573, 293.533, 289.291, 275.067, 247.154]
supply_to_output_uav     = 1.65804
supply_to_output_off_uav = 0.542025
feed_term_uav            = 1.00651
supply_current_ua        = 49.8547
supply_vsg_reference_v   = 0.45303
supply_vgs_sink_v        = 0.314305

[predictions.ff]
glitch_fc                = 7.02134
tran_switch_drop_mv      = [7.88581, 7.81201, 7.67337, 7.48337, 7.14527, 6.91406, 6.89663, 6.89657, 6.89659, 6.89667, 6.9141, 7.14529, 7.48366, 7.67364, 7.81206, 7.88589]
source_fall_mv           = [178.768, 197.548, 207.764, 210.474, 211.884, 212.739, 213.112, 213.732, 213.539, 213.24, 212.896, 212.249, 210.656, 207.764, 197.355, 178.71]
supply_to_output_uav     = 0.788029
supply_to_output_off_uav = 0.30589
feed_term_uav            = 0.437868
supply_current_ua        = 48.9931
supply_vsg_reference_v   = 0.39004
supply_vgs_sink_v        = 0.280029
