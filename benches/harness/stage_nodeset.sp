* a first guess at mid-supply keeps the operating point out of a gmin-stepping failure in the rppd strings,
* and one stored state for the comparator's latches, which have no unique operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xstage.vgp)={vdd/2} v(xdut.xstage.vgn)={vdd/2}
+ v(xdut.xstage.injp)={vdd/2} v(xdut.xstage.injn)={vdd/2}
.nodeset v(xdut.xstage.q)=0 v(xdut.xstage.qb)={vdd} v(xdut.xstage.xcomparator.xa)={vdd} v(xdut.xstage.xcomparator.xb)={vdd}
+ v(xdut.xstage.xcomparator.sa)=0 v(xdut.xstage.xcomparator.sb)=0
