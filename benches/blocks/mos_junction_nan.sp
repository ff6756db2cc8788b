kit mos devices returning nan at megavolt terminal bias, as diverged newton iterates reach it in the stage nan stop
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param dvdd=1.2

* drains forced far beyond the rails, gate at the logic level
vd dlv 0 0
vdh dhv 0 0
vg g 0 {dvdd}
xmlv dlv g 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmhv dhv g 0 0 sg13_hv_nmos w=2u l=0.45u

.control
foreach bias -1e5 -1e6 -3e6 -1e7 1e6 1e7
  alter vd dc = $bias
  alter vdh dc = $bias
  op
  echo "drain at $bias V: lv nmos $&i(vd) A, hv nmos $&i(vdh) A"
end
.endc
.end
