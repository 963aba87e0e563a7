* stimulus defaults
* Included ahead of signoff's header in command benches, so that a corner or an `at`
* value of the same name overrides them. Plain decks get the header again at their end.
.param gcode=16 ocode=32 vin=0 acp=0 acn=0 sinamp=0 sinfreq=10k sindelay=0 bridge_noise=1
