* a first guess at mid-supply keeps the operating point out of a gmin-stepping failure in the rppd strings,
* and one stored state for the comparator's latches, which have no unique operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xstage.vgp)={vdd/2} v(xdut.xstage.vgn)={vdd/2}
+ v(xdut.xstage.injp)={vdd/2} v(xdut.xstage.injn)={vdd/2}
.nodeset v(xdut.xstage.q)=0 v(xdut.xstage.qb)={vdd} v(xdut.xstage.xcomparator.xa)={vdd} v(xdut.xstage.xcomparator.xb)={vdd}
+ v(xdut.xstage.xcomparator.sa)=0 v(xdut.xstage.xcomparator.sb)=0
* op-amp internals near their working levels, for the decks that start at full supply (range, ac,
* noise); the trim and thd decks ramp their supplies from zero, where these guesses play no part
.nodeset v(xdut.xstage.xopamp.ap)={vdd-0.91} v(xdut.xstage.xopamp.an)={vdd-0.91}
+ v(xdut.xstage.xopamp.foldp)={vdd-0.52} v(xdut.xstage.xopamp.foldn)={vdd-0.52} v(xdut.xstage.xopamp.cmt)={vdd-0.54}
+ v(xdut.xstage.xopamp.bp)=0.88 v(xdut.xstage.xopamp.bn)=0.88 v(xdut.xstage.xopamp.yp)=0.63 v(xdut.xstage.xopamp.yn)=0.63
+ v(xdut.xstage.xopamp.tail)=0.72 v(xdut.xstage.xopamp.vcmfb)=0.77
+ v(xdut.xstage.xopamp.vcms)={vdd/2} v(xdut.xstage.xopamp.vocm)={vdd/2}
