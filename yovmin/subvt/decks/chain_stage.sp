X${k} y${km1} 0 0 vpwr vpwr y${k} ${subckt}
