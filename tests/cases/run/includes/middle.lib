.lib 'corners.lib' typical
