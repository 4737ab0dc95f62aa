X${k} ${ports} ${subckt}
