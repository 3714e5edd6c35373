# Test cases

paths_sta_enable_path.txt is the OpenSTA log (build/run/paths/tt_025C_1v80/enable_path/sta.log) that `build/venv/bin/python -m pincap paths --corners tt_025C_1v80` wrote for designs/enable_path.v with pincap/sta_paths.tcl, on the tt_025C_1v80 library holding uf_ebufn_2 (build/lib/pincap_tt_025C_1v80.lib, sha256 af9510ea3f23b0524fb9d9076cfd6854a04758d10bea9e810c8cb71c9868d4bf).
