VTH of pfet_01v8_lvt against W, fingers and L, source at 0.45 V, gate and drain at 0 V, well on the source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.options seed=1

* Bin by finger width, as in the attempt decks
.options wnflag=1

.param wscan=0.42 lscan=0.35 nfscan=1
Vs s 0 0.45
Vg g 0 0
Vd d 0 0
Xp d g s s sky130_fd_pr__pfet_01v8_lvt W={wscan} L={lscan} nf={nfscan}

.control
set num_threads=1

* one finger, L 0.35 um
foreach wtotal 0.42 0.5 0.55 0.7 1 1.5 2 3 4 5 7
  alterparam wscan=$wtotal
  reset
  op
  let vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "scan w $wtotal nf 1 l 0.35 vth $&vth"
end

* fingers of 0.42 um, L 0.35 um
foreach count 2 4 8 16
  let total = 0.42 * $count
  set fingerw = "$&total"
  alterparam wscan=$fingerw
  alterparam nfscan=$count
  reset
  op
  let vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "scan w $fingerw nf $count l 0.35 vth $&vth"
end

* 7 um in fingers, L 0.35 um
alterparam wscan=7
foreach count 2 4 8 16
  alterparam nfscan=$count
  reset
  op
  let vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "scan w 7 nf $count l 0.35 vth $&vth"
end

* L at the least-VTH width in fingers, and at one 0.42 um finger
alterparam wscan=6.72
alterparam nfscan=16
foreach length 0.35 0.36 0.38 0.4 0.45 0.5 0.6 0.8 1 1.5 2 3 4
  alterparam lscan=$length
  reset
  op
  let vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "scan w 6.72 nf 16 l $length vth $&vth"
end
alterparam wscan=0.42
alterparam nfscan=1
foreach length 0.35 0.36 0.38 0.4 0.45 0.5 0.6 0.8 1 1.5 2 3 4
  alterparam lscan=$length
  reset
  op
  let vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "scan w 0.42 nf 1 l $length vth $&vth"
end
.endc
.end
