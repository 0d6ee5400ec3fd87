* SEEDS FROM THE PRESENT OPERATING POINT
* Included in a control section after an op, and followed by a reset, which applies them.
foreach node foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn
  let value = v(xota.$node)
  alterparam seed$node = $&value
end
let value = v(xota.xcore.tail)
alterparam seedtail = $&value
foreach node common foldref foldsense mirror
  let value = v(xota.xnboostp.$node)
  alterparam seedxnboostp$node = $&value
  let value = v(xota.xnboostn.$node)
  alterparam seedxnboostn$node = $&value
end
foreach node common foldref foldsense mirror mirin mirout
  let value = v(xota.xpboostp.$node)
  alterparam seedxpboostp$node = $&value
  let value = v(xota.xpboostn.$node)
  alterparam seedxpboostn$node = $&value
end
foreach node vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi
  let value = v($node)
  alterparam seed$node = $&value
end
