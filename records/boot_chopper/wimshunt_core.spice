.include ../../spice/wimshunt_core_high.spice

* The ground-side core with the high-side variant's bootstrapped input chopper in place of
* CH_IN and no replica strings: the variant's core under the ground-side core's name, for
* the record of records/wimshunt_boot_record.toml only.
.subckt wimshunt_core inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss
xhigh inp inn j1 j2 outp outn inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b avdd vss wimshunt_core_high
.ends wimshunt_core
