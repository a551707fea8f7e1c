* host storage node

* store_r = 20 holds the node; a large value releases it to the 1 nF alone
.param store_r = 20
vhost hostsrc 0 {vstore}
rhost vstore hostsrc {store_r}
chost vstore 0 1n
