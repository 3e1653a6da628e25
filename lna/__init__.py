# LNA measurement and trim
