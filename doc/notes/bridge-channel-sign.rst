Channel current without a sign
==============================

bridge_nov reads the model's channel current of each power device, which excludes displacement and
junction currents. That current has no sign, so a load current flowing backwards read as conduction.

Fix: the current is signed by the voltage across the channel.
