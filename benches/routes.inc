* routes from refnet's gate array to the comparators, about 150 um each, outside refnet
xwrp1 rp1 0 cparasitic c=20f
xwrn1 rn1 0 cparasitic c=20f
xwrp2 rp2 0 cparasitic c=20f
xwrn2 rn2 0 cparasitic c=20f
xwrp3 rp3 0 cparasitic c=20f
xwrn3 rn3 0 cparasitic c=20f
xwrp4 rp4 0 cparasitic c=20f
xwrn4 rn4 0 cparasitic c=20f
xwrp5 rp5 0 cparasitic c=20f
xwrn5 rn5 0 cparasitic c=20f
xwrp6 rp6 0 cparasitic c=20f
xwrn6 rn6 0 cparasitic c=20f
xwrp7 rp7 0 cparasitic c=20f
xwrn7 rn7 0 cparasitic c=20f
xwrp8 rp8 0 cparasitic c=20f
xwrn8 rn8 0 cparasitic c=20f
xwrp9 rp9 0 cparasitic c=20f
xwrn9 rn9 0 cparasitic c=20f
xwrp10 rp10 0 cparasitic c=20f
xwrn10 rn10 0 cparasitic c=20f
xwrp11 rp11 0 cparasitic c=20f
xwrn11 rn11 0 cparasitic c=20f
xwrp12 rp12 0 cparasitic c=20f
xwrn12 rn12 0 cparasitic c=20f
xwrp13 rp13 0 cparasitic c=20f
xwrn13 rn13 0 cparasitic c=20f
xwrp14 rp14 0 cparasitic c=20f
xwrn14 rn14 0 cparasitic c=20f
xwrp15 rp15 0 cparasitic c=20f
xwrn15 rn15 0 cparasitic c=20f
xwsp1 sp1 0 cparasitic c=20f
xwsn1 sn1 0 cparasitic c=20f
xwsp2 sp2 0 cparasitic c=20f
xwsn2 sn2 0 cparasitic c=20f
xwsp3 sp3 0 cparasitic c=20f
xwsn3 sn3 0 cparasitic c=20f
xwsp4 sp4 0 cparasitic c=20f
xwsn4 sn4 0 cparasitic c=20f
xwsp5 sp5 0 cparasitic c=20f
xwsn5 sn5 0 cparasitic c=20f
xwsp6 sp6 0 cparasitic c=20f
xwsn6 sn6 0 cparasitic c=20f
xwsp7 sp7 0 cparasitic c=20f
xwsn7 sn7 0 cparasitic c=20f
xwsp8 sp8 0 cparasitic c=20f
xwsn8 sn8 0 cparasitic c=20f
xwsp9 sp9 0 cparasitic c=20f
xwsn9 sn9 0 cparasitic c=20f
xwsp10 sp10 0 cparasitic c=20f
xwsn10 sn10 0 cparasitic c=20f
xwsp11 sp11 0 cparasitic c=20f
xwsn11 sn11 0 cparasitic c=20f
xwsp12 sp12 0 cparasitic c=20f
xwsn12 sn12 0 cparasitic c=20f
xwsp13 sp13 0 cparasitic c=20f
xwsn13 sn13 0 cparasitic c=20f
xwsp14 sp14 0 cparasitic c=20f
xwsn14 sn14 0 cparasitic c=20f
xwsp15 sp15 0 cparasitic c=20f
xwsn15 sn15 0 cparasitic c=20f
