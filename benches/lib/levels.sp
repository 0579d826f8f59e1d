* bench levels

* level values
.param vinj_level=3.4
.param vpc_drop=1.9
.param vnc_level=1.8
.param vcl_level=1.88
.param vsref_level=2.55
.param vpark_level=1.0
.param vrst_level=2.0
.param vcm_level=1.5
.param level_ohms=1k

* sources behind their output impedance
vinj_src vinj_s 0 {vinj_level}
rinj_src vinj_s vinj {level_ohms}
vpc_src vdd vpc_s {vpc_drop}
rpc_src vpc_s vpc {level_ohms}
vnc_src vnc_s 0 {vnc_level}
rnc_src vnc_s vnc {level_ohms}
vcl_src vcl_s 0 {vcl_level}
rcl_src vcl_s vcl {level_ohms}
vsref_src vsref_s 0 {vsref_level}
rsref_src vsref_s vsref {level_ohms}
vrst_src vrst_s 0 {vrst_level}
rrst_src vrst_s vrst {level_ohms}
vcm_src vcm_s 0 {vcm_level}
rcm_src vcm_s vcm {level_ohms}
